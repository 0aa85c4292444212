# Follower sink margin after degeneration

With 150 ohm under each follower sink and 7.5 kohm under the VBN diode, the sink (nfet_01v8 100/0.5) kept 0.178 V of Vds above its Vdsat at ss, 1.62 V, -40 C, against the 0.18 V that "Arnquad architecture" (section "The down-converter's noise") gives a degenerated sink. At tt it kept 0.157 V and at ff, 1.98 V, 85 C 0.143 V.

**Cause.** The resistor drops 0.14 V, which comes straight out of the sink's Vds, because the follower's source stays where VB puts it. The sink's Vdsat (0.137 V at ss_cold) did not change.

**Fix.** The sink is 200/0.5 in 100 fingers of 2 um, and the diode 4/0.5 in two, so the ratio stays 1:50. Vdsat falls to 0.104 V at ss_cold, and the margin is 0.211 V there, 0.197 V at tt and 0.189 V at ff_hot. The noise bench ran at the three corners on both sizes. The wider sink moves `nf_rf_db` by under 0.02 dB.
