# Output common mode 28 to 54 mV below VCM after sink degeneration

With 250 ohm under each sink and exactly 2.5 times that (625 ohm) under the CMFB replica, the outputs settled 39, 54 and 28 mV below VCM at tt, ss and ff. The startup bench then found every output more than 20 mV from VCM and printed no settle_us.

**Cause.** The sinks and the replica do not share a Vds exactly, and the replica's current set by the 96 uA tails leaves a few microamps of error in the 2.5 ratio. The degenerated error pair turns each microamp into about 10 mV.

**Fix.** The replica resistor is 10.5 um long (about 660 ohm) instead of 9.96 um. The outputs settle 3 mV above, 9 mV below and 9 mV above VCM at tt, ss and ff (no mismatch), and power-up takes at most 0.92 us. Note that the output common mode moves about 70 mV for each micrometre of this resistor.
