# LNA common-mode loop in low gain

With the loops crossing near 9 MHz, the common-mode margin was 64 to 72 degrees in high gain but 43 to 52 degrees in low gain.

**Cause.** In low gain each drain carries its shunt resistor through the series MIM (7.4 pF on the common-gate side). Below the band that MIM is an extra drain capacitance, which puts a pole near 10 MHz inside the loop.

**Fix.** The error pairs' tails take 3.6 uA, and the dominant-pole capacitors are about 4 and 6 pF, the larger on the common-source side, whose loop gain is 5 dB higher. The loops cross at 2.1 to 2.9 MHz with 75.2 degrees or more in both modes at every corner, and the drains settle within 3.6 us of a 1 us supply ramp.
