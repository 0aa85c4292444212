# LNA noise figure above its rows

The LNA's noise figure in high gain, worst of 300 to 930 MHz, is 3.43 dB at tt, 2.55 dB at ss_cold and 4.23 dB at ff_hot, against 3 dB at tt and 3.5 dB at every corner. At 433.92 MHz it is 3.07, 2.29 and 3.79 dB. The worst point is 930 MHz at every corner. Both rows stand in `signoff/pending`.

**Cause.** The common-source device sets most of the excess noise, because the kit's model gives NMOS a drain noise of 1.5 to 2.1 times 4kT gm in moderate inversion (low and regular Vt, L 0.15 to 0.5 um). At 85 mS its part of F - 1 is 0.46. The bias resistor at the common-gate source adds 50 / 373 ohm, and because its conductance takes part of the match, the common-gate noise no longer cancels completely. At ff_hot every device runs at 358 K against the 290 K source and the transconductances are about 10% lower, which adds 0.75 to 0.85 dB.

| Source at tt | Share at 433.92 MHz | Share at 930 MHz |
|---|---|---|
| 50 ohm source | 50.2% | 46.3% |
| Common-source device M2 | 23.3% | 21.0% |
| Bias resistor RB | 7.2% | 6.5% |
| Source MP1 and its resistor RD1 | 6.9% | 7.1% |
| Common-gate device M1 and its cascode, residue | 4.5% | 8.0% |
| Load RL1 | 2.3% | 2.3% |
| Source MP2, RD2, load RL2 | 2.8% | 2.7% |
| Followers, sinks, cascode M3 and the rest | 2.8% | 6.1% |

Between 433.92 and 930 MHz the drains' poles take 5.6 dB off the gain, so the followers' noise counts for more, and the input and drain capacitances detune the cancellation of M1. Every lever at the input meets the match: S11 at 930 MHz is set by the capacitance at X, and at ff_hot it has 0.61 dB left. A larger or denser common-source device, or a PMOS beside it, adds capacitance there, and the supply row leaves 0.11 mA.

**Attempts.** Each gives the worst of the band (and 433.92 MHz) at tt, then ff_hot, with the supply current at tt.

| Attempt | Change | tt | ff_hot | Current | Other rows |
|---|---|---|---|---|---|
| 1 | First cut: common gate 1.14 mA, common source three times its gm (3.8 mA, 55 mS), loads 900 and 300 ohm | 3.89 dB | not run | 7.9 mA | outputs 3.4 dB apart, S11 -8.4 dB |
| 2 | Common source four times (5.0 mA, 74 mS), loads 1.2 kohm and 300 ohm | 3.57 (3.39) dB | 4.35 (4.16) dB | 9.1 mA | S11 -9.6 dB |
| 3 | Common source 5.9 mA with a 20 pF coupling capacitor | 3.27 (3.08) dB | 4.03 (3.80) dB | 9.7 mA | S11 -9.8 dB at ff_hot |
| 4 | Common source 7.8 mA | 3.07 (2.84) dB | not run | 11.7 mA | over the 10 mA row, S11 -9.4 dB |
| 5 | A share of the bias from VDD over a resistor, so that currents rise 25% at ff_hot | 3.35 (3.13) dB | 3.89 (3.70) dB | 9.0 mA | bias tied to the supply; not kept |
| 6 | Cascoded common gate for the match, common source 5.6 mA, 150 ohm under the PMOS sources | 3.65 (3.24) dB | 4.50 (3.99) dB | 9.07 mA | every other row met |
| 7 | A PMOS half of the common source: 250 um at L 0.15, its gate AC-coupled from X by 9.9 pF and biased from a one-finger replica, its drain on the common-source cascode node so that it reuses the current of M2; common-source load 40 units | 3.40 (2.86) dB | not run | 9.42 mA | S11 -9.53 dB at tt, phase error -4.7 deg; without the 600 fF trim 3.30 (2.82) dB with S11 -9.46 dB and -12.5 deg; not kept |
| 8 | The same PMOS at 160 um, load 32 units, 300 fF trim | 3.44 (2.98) dB | not run | 9.28 mA | S11 -9.97 dB at tt, -1.05 dB and -8.5 deg; not kept |
| 9 | 300 ohm under each PMOS source | 3.57 (3.14) dB | not run | 9.07 mA | margin of the sources above Vdsat 134 mV at tt (244 before), phase error 2.6 deg at tt; not kept |
| 10 | Common-source replica feed 72 uA, current density of M2 up 26% | 3.43 (3.05) dB, before a retrim | not run | 10.53 mA | over the 10 mA row; not kept |
| 11 | RB 414 ohm, its replica and the common-gate cascode bias scaled with it | 3.55 (3.12) dB | 4.35 (3.84) dB | 9.09 mA | S11 -10.60 dB at ff_hot, amplitude -0.59 to -0.89 dB, least margin of the bias devices, sources and sinks above Vdsat 41 mV at ss_cold; not kept |
| 12 | Low-gain shunt resistors 2.85 um wide (5.73 um before), whose poly put about 60 fF on DP and 225 fF on DN in high gain; trims retrimmed | 3.60 (3.23) dB | 4.43 (3.98) dB | 9.07 mA | kept; at 1.41 um 3.58 (3.23) dB, but no trim tried kept the phase error within 3 deg at every corner |
| 13 | Common-source replica feed 62.5 uA on attempt 12, low-gain shunt 31 units | 3.52 (3.16) dB, before a retrim | 4.33 (3.90) dB | 9.56 mA | no trim tried kept the phase error within 3 deg at every corner; not kept |
| 14 | Attempt 11 on attempt 12, load 25 units, low-gain shunt 32 units | 3.48 (3.09) dB | 4.28 (3.81) dB | 9.09 mA | amplitude -0.60 dB at ss_cold, phase error -3.8 deg at ff_hot and 3.7 deg in low gain; not kept |
| 15 | Follower feed 22 uA (17 uA before), trims retrimmed | 3.56 (3.22) dB | 4.37 (3.95) dB | 9.64 mA | kept; 0.4 dB more gain, and the phase error spreads less over the corners |
| 16 | Common-source replica feed 60 uA, low-gain shunt 31 units, trims retrimmed | 3.53 (3.19) dB | 4.33 (3.92) dB | 9.88 mA | kept |
| 17 | 200 ohm under each PMOS source, trims retrimmed | 3.49 (3.14) dB | 4.30 (3.88) dB | 9.88 mA | kept; 250 ohm gave 3.46 dB, but the loop lost its reach at ss_cold and DP sagged 15 mV there |
| 18 | RB 373 ohm (334 before), its replica and the common-gate cascode bias scaled with it, load 24 units, low-gain shunt 32 units, trims retrimmed | 3.43 (3.07) dB | 4.23 (3.79) dB | 9.89 mA | kept, every other row met; the cascode feed keeps 80 mV above Vdsat at ss_cold, and the amplitude and phase rows keep 0.04 dB and 0.06 deg |
| 19 | Input coupling capacitor 24.7 pF (20 units, 37 pF before), its bottom plate 200 fF on RFIN | 3.45 (3.16) dB | 4.26 (3.90) dB | 9.89 mA | S11 -10.03 dB at ff_hot; not kept |
| 20 | Common-source device 600 um with its replica 5.75 um, so that its current stays | 3.39 (3.01) dB, before a retrim | 4.26 (3.79) dB | 10.02 mA | S11 -10.00 dB at ff_hot, amplitude -1.19 dB in low gain at ss_cold; not kept |
| 21 | Common-source device 600 um with the replica ratio kept, so 1.3 mA more, CC2 12.3 pF (10 units), load 27 units, 200 fF on DN and 880 fF on the cascode node | 3.30 (2.90) dB | 4.10 (3.64) dB | 11.21 mA | over the 10 mA row, S11 -10.26 dB at ff_hot, amplitude -1.73 dB in low gain before a shunt retrim, phase error -3.75 deg at ff_hot; with 1.8 pF on the cascode node and load 26 units 3.35 (2.92) dB and 7.7 deg in low gain; not kept |
| 22 | CC2 12.3 pF (10 units, 16 before), with less bottom plate on the common-source gate | 3.44 (3.10) dB, before a retrim | 4.25 (3.83) dB | 9.89 mA | S11 -10.90 dB at ff_hot, 0.29 dB better, amplitude 0.41 dB at tt; not kept alone |
| 23 | PMOS source MP2 240 um (480 before), less capacitance on DN | 3.35 (3.00) dB, before a retrim | 4.15 (3.73) dB | 9.89 mA | phase error -7.5 deg at ff_hot, least source margin 96 mV at tt; the common-source cascode at L 0.15 um instead gave 3.36 (3.03) dB and -7.2 deg; not kept |
| 24 | Complementary common source in the netlist: a regular-Vt PMOS of 500 um at L 0.15 um under the source resistor, its gate coupled from X by 9.9 pF and biased by the loop through a resistor, its own PMOS cascode of 300 um onto DN with the gate from an ideal source 1.4 V below VDD, source resistor halved | 3.30 (2.91) dB, before a retrim | 3.99 (3.48) dB | 9.89 mA | S11 -9.20 dB at tt and -8.74 dB at ss_cold, amplitude -3.1 dB, margin of the PMOS 18 mV at tt; not kept |
| 25 | Follower feed 30% lower (63 um) and common-source replica feed 12.5% higher (270 um) | 3.36 (2.99) dB, before a retrim | 4.17 (3.71) dB | 9.91 mA | amplitude -0.94 dB in low gain at ss_cold, phase error -8.0 deg at ff_hot; the follower feed alone gave 3.48 dB and the common-source feed alone 3.31 (2.97) dB at 10.61 mA, and a follower feed halved (45 um) with the common-source feed at 290 um gave 3.35 (2.94) dB at 9.98 mA and -12.2 deg at ff_hot; not kept |
| 26 | Common-gate device and its cascode 132 um, RB 339 ohm, for 10% more common-gate gm | 3.46 (3.11) dB, before a retrim | 4.26 (3.83) dB | 9.97 mA | S11 unchanged at -10.62 dB, amplitude 0.80 dB in low gain at tt; not kept |
| 27 | Attempts 23 and 25 together, the cascode at L 0.15 um, 200 fF on DN and load 26 units | 3.30 (2.92) dB, partly retrimmed | 4.12 (3.66) dB | 9.97 mA | phase error -13.5 deg at ff_hot, least source margin 45 mV; 3.25 (2.89) dB before the trims; not kept |

The cascode that attempt 6 needed for S11 (design note "LNA input conductance in high gain") costs the common-gate device its drain headroom, so RB could grow only to 373 ohm (attempt 18). At 11% more the bias devices were 41 mV above Vdsat at ss_cold and the balance moved apart over the corners (attempts 11 and 14). A PMOS half of the common source (attempts 7 and 8) took 0.2 to 0.4 dB off at no extra current, but its gate capacitance and the larger Miller factor of M2, whose cascode now carried less current, cost 1 to 1.5 dB of S11 at 930 MHz, which the row does not have. Each change to a stage's current or to a drain's capacitance moves the output phase error, which now spreads 5.7 deg over the corners and the band against 6 deg allowed, so every kept step was retrimmed with the two MIM trims. A common-source current large enough for 3 dB at tt across the band, near 8 mA, does not fit the 10 mA row. The receiver's noise estimate should therefore use the figures of attempt 18. The narrower shunts and the larger follower feed also raised the high-gain gain at 433.92 MHz at ff_hot from 25.80 to 26.71 dB, still 1.19 dB short of the 27.9 dB that the receiver's 7.5 dB needs there.

Attempts 19 to 27 looked for room at X and on DN at the same current. The common-source device copies the current density of its replica, so a wider device alone draws more current. At equal current, 600 um instead of 480 um takes 0.04 dB off and 0.6 dB off the S11 margin at ff_hot. A smaller input coupling capacitor frees bottom plate on RFIN, but S11 gets worse, not better. A smaller CC2 frees 0.29 dB of S11, which is the cheapest way found to pay for capacitance at X. Every change that makes DN faster (a smaller PMOS source, a shorter cascode, or more common-source gm with a smaller load) puts the common-source path ahead of the common-gate path at 930 MHz, and the trims that slow it again give back 0.05 to 0.12 dB. The trim on the cascode node also lags the common-source path in low gain, where the drains are fast, and at 1.8 pF the low-gain phase error reached 7.7 deg. A PMOS half of the common source that reuses the PMOS source's current (attempt 24) needs a regular-Vt device, because the kit's low-Vt PMOS starts at L 0.35 um, and its gate capacitance costs more S11 per dB of noise than a wider NMOS. Within the 10 mA and S11 rows the figures found stay near 3.3 dB at tt before the low-gain retrims, so the design of attempt 18 is kept.
