# Output common mode off by up to 68 mV with long loads

PMOS loads of 70/1 in place of 25/0.5 put the outputs 68 mV below VCM at ss, 1.62 V, -40 C and 46 mV above it at ff, 1.98 V, 85 C, against 3 mV at tt.

**Cause.** The loads are mirrored from the L = 0.5 VBP diode. At L = 1 their threshold differs from the diode's by an amount that moves with the corner, so their current ran from 41 to 50 uA. The CMFB replica expects the sinks to carry the pair current plus a fixed load current, and its degenerated error pair turns a few microamps of error into tens of millivolts.

**Fix.** The loads stay at 25/0.5, the length of every device on VBP.

The folded cascode and its PMOS loads have since been replaced by a PMOS pair on NMOS loads (design note "Amplifier noise at 4 MHz"). In that stage every current source on VBP in the first stage and the CMFB is L 1, as the tail, the lifts and the CMFB tails are ratioed to each other rather than to the L 0.5 diode, and the output common mode stays within 7 mV of VCM at every corner (design note "Output common mode off by up to 35 mV with the new loads").
