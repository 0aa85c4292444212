# LNA input conductance in high gain

With the common-gate device driving its load directly, S11 in high gain was -8.5 to -10.4 dB at tt, with the device length from 0.15 to 0.5 um, and -9.3 to -10.0 dB at ff_hot, while low gain met -10 dB.

**Cause.** At L 0.15 um the common-gate device's output conductance is about 6% of its gm, and in high gain its 1.2 kohm load comes back through it: the input conductance falls by 1 + gds RL, to about 14 mS from 21 mS, and the phase of the load adds capacitance at X. L 0.35 and 0.5 um lowered gds but not enough, and added gate capacitance at X.

**Fix.** The common gate has a cascode (M1C, L 0.3 um, gm/gds near 40) in deep n-well with its body on its source, which keeps its gate within reach of its feed at ss, 1.62 V, -40 C. The high-gain input conductance is now about 18 mS, and with RB the match is -10.61 dB or better at every corner in both modes. The coupling capacitor to the common-source gate carries its bottom plate on the gate side, and the input coupling capacitor is 37 pF for the low end of the band.
