# LNA noise figure above its rows

The LNA's noise figure in high gain, worst of 300 to 930 MHz, is 3.65 dB at tt, 2.73 dB at ss_cold and 4.50 dB at ff_hot, against 3 dB at tt and 3.5 dB at every corner. At 433.92 MHz it is 3.24, 2.42 and 3.99 dB. Both rows stand in `signoff/pending`.

**Cause.** The common-source device sets most of the excess noise, because the kit's model gives NMOS a drain noise of 1.5 to 2.1 times 4kT gm in moderate inversion (low and regular Vt, L 0.15 to 0.5 um). At 84 mS its part of F - 1 is 0.49. The bias resistor at the common-gate source adds 50 / 321 ohm, and because its conductance takes part of the match, the common-gate noise no longer cancels completely. At ff_hot every device runs at 358 K against the 290 K source and the transconductances are about 10% lower, which adds 0.75 to 0.85 dB.

| Source at tt, 433.92 MHz | Share of output noise |
|---|---|
| 50 ohm source | 48.3% |
| Common-source device M2 | 23.5% |
| Bias resistor RB | 7.7% |
| Source MP1 and its resistor RD1 | 7.4% |
| Common-gate device M1, residue | 3.7% |
| Load RL1 | 2.2% |
| Source MP2, RD2, load RL2 | 3.3% |
| Followers, sinks, cascodes and the rest | 3.9% |

At 930 MHz the residue of M1 and the followers rise, because the input and drain capacitances detune the cancellation.

**Attempts.** Each gives the worst of the band (and 433.92 MHz) at tt, then ff_hot, with the supply current at tt.

| Attempt | Change | tt | ff_hot | Current | Other rows |
|---|---|---|---|---|---|
| 1 | First cut: common gate 1.14 mA, common source three times its gm (3.8 mA, 55 mS), loads 900 and 300 ohm | 3.89 dB | not run | 7.9 mA | outputs 3.4 dB apart, S11 -8.4 dB |
| 2 | Common source four times (5.0 mA, 74 mS), loads 1.2 kohm and 300 ohm | 3.57 (3.39) dB | 4.35 (4.16) dB | 9.1 mA | S11 -9.6 dB |
| 3 | Common source 5.9 mA with a 20 pF coupling capacitor | 3.27 (3.08) dB | 4.03 (3.80) dB | 9.7 mA | S11 -9.8 dB at ff_hot |
| 4 | Common source 7.8 mA | 3.07 (2.84) dB | not run | 11.7 mA | over the 10 mA row, S11 -9.4 dB |
| 5 | A share of the bias from VDD over a resistor, so that currents rise 25% at ff_hot | 3.35 (3.13) dB | 3.89 (3.70) dB | 9.0 mA | bias tied to the supply; not kept |
| 6 | Kept: cascoded common gate for the match, common source 5.6 mA, 150 ohm under the PMOS sources | 3.65 (3.24) dB | 4.50 (3.99) dB | 9.07 mA | every other row met |

The cascode that attempt 6 needed for S11 (design note "LNA input conductance in high gain") costs the common-gate device its drain headroom, so RB could not grow, and more current in the common gate, which the match asked for, raised the current that the PMOS sources carry. A common-source current large enough for 3 dB at tt across the band, near 8 mA, does not fit the 10 mA row with followers of 1 mA. The receiver's noise estimate should therefore use these figures.
