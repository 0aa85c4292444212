# Output common mode off by up to 35 mV with the new loads

The first working PMOS-input stage left the outputs 4 to 35 mV below VCM over the three corners at -40 and 85 C, worst at ss, 1.62 V, 85 C.

**Cause.** The CMFB's error pair is degenerated, so a 1 uA difference between its two currents moves the outputs by about 5 mV. The replica (52/1 in 13 um fingers over a 1.41 um wide resistor) and the loads (220/1 in 10 um fingers over 5.73 um wide resistors) changed their current ratio by 1.3% between ss and ff. The CMFB tails also carried the loads' share of the lift current in the wrong proportion.

**Fix.** The replica is 50/1 in the loads' 10 um fingers, and its resistor has the loads' 5.73 um width with 4 L plus three heads, so the ratio of load to replica stays at 3.95 within 0.3% at every point. The CMFB tails are 285/1, trimmed so that the error pair balances at VCM with MPB carrying the replica's share of half the lift current. The outputs now sit within -7.1 to +3.1 mV of VCM at the six points of the stability bench.
