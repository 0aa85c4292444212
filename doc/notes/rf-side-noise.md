# RF-side noise

The RF side of the noise estimate is the source, the filter, the four followers and the switch stand-ins, read across the R0 and R180 follower outputs at the LO frequency (`nf_rf_db` of the noise bench). Two changes were made to it and to the bias: each follower sink is degenerated, and VCM is decoupled. Both leave the follower and the filter as the filter's own bench models them.

## Follower sink degeneration

Each sink has 150 ohm of res_high_po under it (5.73/1.36, of which 59 ohm is head). The VBN diode has 7.5 kohm (1.41/31.3) under it, fifty times as much, so the 1:50 mirror ratio holds. The degeneration divides the sink transistor's noise current by (1 + gm R)^2, about 7.7 at tt, and adds the resistor's own noise, so the sink's noise at the follower outputs falls from 40.9 to 12.5 times the source's at tt.

The resistor's drop comes out of the sink's Vds. At 100/0.5 the sink kept only 0.178 V above Vdsat at ss, 1.62 V, -40 C, so the sink is 200/0.5 (100 fingers of 2 um) and the diode 4/0.5 (two fingers), which keeps the ratio and brings Vdsat down to 0.10 V there. The operating points below are from the noise bench's .op.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| VB | 1.210 V | 1.290 V | 1.105 V |
| Follower source | 0.473 V | 0.464 V | 0.477 V |
| VBN | 0.936 V | 0.986 V | 0.885 V |
| Drop across the 150 ohm | 0.143 V | 0.148 V | 0.132 V |
| Sink Vds, Vdsat | 0.329 V, 0.132 V | 0.315 V, 0.104 V | 0.344 V, 0.155 V |
| Sink margin (Vds less Vdsat) | 0.197 V | 0.211 V | 0.189 V |
| Diode current | 19.5 uA | 18.2 uA | 20.4 uA |
| Follower current | 0.952 mA | 0.889 mA | 0.999 mA |
| Follower current before | 0.944 mA | 0.910 mA | 0.968 mA |
| Sink margin before | 0.301 V | 0.324 V | 0.278 V |
| Follower gm | 11.1 mS | 11.8 mS | 10.6 mS |

The mirror ratio now stays within 48.8 to 48.9 over the corners (47.0 to 49.3 before). What is left of the spread in follower current is the 20 uA branch from the PMOS mirror. The PMOS source that feeds the diode keeps 0.48 V above its Vdsat at ss_cold.

## VCM decoupling

CCM is 32 MIM units of 1.25 pF (24.85 um square, the filter's unit), about 40 pF in place of 2 pF, with the bottom plates on VSS. With the divider's 37 kohm the pole sits near 100 kHz. An .ac of the bias cell alone at tt, with VCM loaded by 0.4 pF for the two CMFB reference gates, gives the transfer from VDD to VCM:

| Frequency | 2 pF | 40 pF |
|---|---|---|
| 100 kHz | -12.1 dB | -14.8 dB |
| 1 MHz | -13.3 dB | -31.5 dB |
| 10 MHz | -27.4 dB | -51.5 dB |

The array adds about 0.02 mm2 of MIM. It also slows the power-up, because VCM now follows the supply ramp with a time constant of about 1.5 us, and the amplifier outputs follow VCM. The startup bench compared the outputs with VCM as it moved, which hid that: `settle_us` read 2.22 us at its worst, while VCM itself reached 20 mV of its final value only 5.2 us after the ramp started (tt, 85 C). The bench now compares the outputs with VCM's final value and prints `settle_vcm_us` beside them. With that, `settle_us` is 4.99, 6.94 and 3.85 us at tt, ss_cold and ff_hot (the worse of -40 and 85 C), against 0.92 us before and the 10 us limit. A first-order filter with 20 dB at 1 MHz cannot settle much faster, so a shorter power-up would need a start-up path that bypasses the divider.

## Breakdown

The breakdown takes ngspice's per-generator densities from the noise bench's RF run (a copy of the rendered deck, with one summary point), grouped as below. The groups add up to the bench's total within 0.01%. Each figure is the group's output noise power over that of the 100 ohm source, so the noise factor is one plus the column's sum.

| Group | Before, tt | Share | After, tt | Share |
|---|---|---|---|---|
| Filter stage 1 (200 ohm) | 3.44 | 2.2% | 3.44 | 2.7% |
| Filter stage 2 (320 ohm) | 3.22 | 2.1% | 3.22 | 2.5% |
| Filter stage 3 (510 ohm) | 8.81 | 5.7% | 8.81 | 7.0% |
| Filter stage 4 (820 ohm) | 42.48 | 27.4% | 42.48 | 33.6% |
| Filter bias resistors (20 kohm) | 1.84 | 1.2% | 1.84 | 1.5% |
| Followers | 40.25 | 25.9% | 40.04 | 31.6% |
| Sinks | 40.86 | 26.3% | 5.66 | 4.5% |
| Sink resistors | | | 6.82 | 5.4% |
| Switch stand-ins | 14.34 | 9.2% | 14.22 | 11.2% |
| Bias cell, supply, amplifier | 0 | 0 | 0 | 0 |
| `nf_rf_db` | 21.94 dB | | 21.06 dB | |

The bias cell's noise is common to R0 and R180 and cancels in the bench, which has no mismatch. At ss_cold and ff_hot the sinks fall in the same way (38.3 to 10.1 and 44.6 to 15.3), and the other groups stay within 4% of their figures before.

## Whole-circuit figures

| Figure | Before | After | Run |
|---|---|---|---|
| `nf_dsb_db`, tt, ss_cold, ff_hot | 29.51, 27.63, 31.33 dB | 29.35, 27.44, 31.18 dB | noise |
| `nf_rf_db`, tt, ss_cold, ff_hot | 21.94, 21.49, 22.32 dB | 21.06, 20.55, 21.46 dB | noise |
| `input_noise_nv`, tt | 38.47 | 37.75 | noise |
| Least conversion gain (ff, 85 C) | 12.83 dB | 12.91 dB | conversion at ss_cold and ff_hot |
| Least IF bandwidth (ss, 85 C) | 11.26 MHz | 11.28 MHz | conversion at ss_cold and ff_hot |
| Gain, LO at 930 MHz, ss_cold | 13.80 dB | 13.80 dB | conversion |
| Gain, tt, 27 C | 14.50 dB | 14.53 dB | conversion |
| `idd_ma`, tt | 10.71 (recorded) | 10.75 | current |
| `settle_us`, tt, against VCM's final value | 0.79 | 4.99 | startup |
| `settle_us`, worst of three corners | 0.92 (recorded) | 6.94 (ss_cold, -40 C) | startup |
| `psrr_db`, tt, worst of 5 samples | | 50.31 dB | psrr |
| `pm_deg`, worst of three corners | | 61.87 deg | stability |

The figures marked as recorded were not run again here. The recorded `psrr_db` is 48.19 dB, the worst of the three corners, and the psrr bench ran only at tt here, so the two do not compare directly.

## Attempts at the stretch row

The stretch row asks for 20 dB. At tt the amplifier alone gives 28.65 dB of the estimate (a noise factor of 733 of 861), so the RF side cannot meet the row by itself. The amplifier's part falls with the square of the RF gain, though, so a follower with more gm helps twice, because its own noise falls and the amplifier's part falls with the gain it adds. Each attempt ran the noise bench at the three corners and the conversion bench at tt, 27 C, 433.92 MHz. Gain and bandwidth are from that run. The attempts ran on copies of the netlists, and the filter on a copy of its extraction.

| | Change | `nf_rf_db` tt, ss_cold, ff_hot | `nf_dsb_db` tt, ss_cold, ff_hot | `idd_ma` tt | Gain, bandwidth tt |
|---|---|---|---|---|---|
| Kept | Sink degeneration and VCM decoupling | 21.06, 20.55, 21.46 | 29.35, 27.44, 31.18 | 10.75 | 14.53 dB, 14.33 MHz |
| A | Follower 72/0.15, 1 mA | 20.39, 19.87, 20.81 | 28.56, 26.65, 30.41 | 10.76 | 15.55 dB, 13.80 MHz |
| B | Follower 54/0.15 at 1.5 mA, sink 300/0.5 over 100 ohm | 20.15, 19.70, 20.52 | 28.24, 26.41, 30.02 | 12.64 | 15.97 dB, 13.64 MHz |
| C | Filter scaled to half its impedance (R / 2, C x 2) | 21.56, 21.01, 21.99 | 30.90, 28.97, 32.72 | not run (no current in the filter) | 12.85 dB, 14.25 MHz |
| D | As B with the follower 108/0.15 | 19.71, 19.25, 20.08 | 27.74, 25.91, 29.54 | 12.66 | 16.66 dB, 13.29 MHz |

At ss, 85 C, where the bandwidth is least, A gives 10.79 MHz and D 10.27 MHz (11.28 MHz kept).

A lower filter impedance does not help. Its resistors' noise falls, but the 100 ohm source then sees a lower input impedance, and the signal lost before the followers raises every other part. A sweep of the scale k at tt shows the RF side flat near k = 1 and the whole estimate improving toward higher impedance:

| k | 0.5 | 0.75 | 1 | 1.5 | 2 |
|---|---|---|---|---|---|
| RF gain to the follower outputs (`h_rf`) | 0.130 | 0.148 | 0.158 | 0.168 | 0.172 |
| `nf_rf_db` | 21.56 | 21.07 | 21.06 | 21.43 | 21.94 |
| `nf_dsb_db` | 30.90 | 29.84 | 29.35 | 28.97 | 28.88 |

None of A, B and D is kept. Each changes the follower that the filter's own bench (`ppf_rejection`) models as 36/0.15 at 1 mA, and so the gate load that the filter's sequence rejection depends on. A and D also lower the least IF bandwidth below the figure before, and B lowers the bandwidth at tt by 0.69 MHz (A by 0.54 MHz). B and D take 1.9 mA of the current budget that the amplifier's noise work shares. The follower's gm is still the largest lever on the RF side (D is 1.35 dB lower than the kept design at tt).

## What was not run

The irr, model and lo_drive benches and the crossed corners were not run with these changes. The psrr bench ran at tt only, with 5 samples. The attempts ran neither the startup, stability nor psrr benches, the filter's own rejection bench was not run for any of them, and the sweep of k ran at tt only. Attempt B's bandwidth at ss, 85 C was not run.
