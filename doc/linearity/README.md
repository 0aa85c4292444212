# In-band linearity

These are transient figures of the whole down-converter in transistors at 433.92 MHz, without mismatch. The runs simulate mixer_core and ppf from their extraction (capacitance only) and every other cell from its schematic. The source is 100 ohm differential, every input power is the available power of one tone, and the conversion gain is that of I + jQ at the tone's IF over half the source's open-circuit amplitude, as in the conversion bench.

| Corner | Conditions | Small-signal gain | Input P1dB | Output at P1dB | IIP3, +3 MHz product | IIP3, +6 MHz product | IIP3 |
|---|---|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 °C | 14.22 dB | -7.17 dBm | 897 mV | 10.19 dBm | 10.09 dBm | 10.09 dBm |
| ss_cold | ss, 1.62 V, -40 °C, res high, cap high | 14.60 dB | -7.98 dBm | 854 mV | 8.83 dBm | 8.80 dBm | 8.80 dBm |

The output at P1dB is the peak differential amplitude of I (and of Q) at the tone's IF. IIP3 is the worse of the two products' figures.

## Method

Compression is measured with one tone at LO + 4 MHz at -40, -20, -15, -12, -10, -8, -7, -6, -5, -4, -2 dBm. I + jQ is projected onto +4 MHz over 0.5 us after 0.2 us of settling. The gain at -40 dBm is the small-signal reference, and the 1 dB point is interpolated linearly in dB between the two levels that bracket it.

The intercept is measured with two tones at LO + 4 and LO + 5 MHz, at -26, -23, -20 dBm each. I + jQ is projected over 1 us after 0.2 us of settling onto the tones and onto the third-order products at +3 MHz (taken against the tone at +4 MHz) and +6 MHz (against the tone at +5 MHz). Each product's IIP3 is the mean of pin + (tone - product) / 2 over the levels, which is where the fitted lines of slope 1 and 3 cross. The floor is the larger of the bins at +2 and +7 MHz, and every product must sit at least 15 dB above it. Those bins also hold the fifth-order products, which can only raise the estimate.

## Slope check

Both products must rise by 3 +/- 0.5 dB per dB between neighbouring levels. The fitted slope is the least-squares slope over all levels, and the IIP3 of each level is pin + (tone - product) / 2 at that level alone.

| Corner | +3 MHz product, between levels | +6 MHz product, between levels | Fitted slopes | IIP3 of each level, +3 MHz product | IIP3 of each level, +6 MHz product | Least floor margin |
|---|---|---|---|---|---|---|
| tt | 2.98, 3.13 dB/dB | 3.00, 3.17 dB/dB | 3.06 and 3.09 dB/dB | 10.24, 10.26, 10.07 dBm | 10.18, 10.18, 9.92 dBm | 23.9 dB |
| ss_cold | 2.55, 2.94 dB/dB | 2.57, 3.00 dB/dB | 2.74 and 2.79 dB/dB | 8.35, 9.03, 9.12 dBm | 8.38, 9.02, 9.00 dBm | 22.2 dB |

Where a fitted slope is under 3, that product's IIP3 grows with the level, as the IIP3 of each level shows, so the figures hold for these levels and not beyond them. Lower levels would bring the products closer to the floor, whose residue scales with the tones.

## Gain at each level

| Corner | -40 dBm | -20 dBm | -15 dBm | -12 dBm | -10 dBm | -8 dBm | -7 dBm | -6 dBm | -5 dBm | -4 dBm | -2 dBm |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | +0.00 dB | -0.01 dB | -0.03 dB | -0.06 dB | -0.14 dB | -0.56 dB | -1.09 dB | -1.79 dB | -2.55 dB | -3.37 dB | -5.07 dB |
| ss_cold | +0.00 dB | -0.01 dB | -0.03 dB | -0.08 dB | -0.24 dB | -0.98 dB | -1.68 dB | -2.47 dB | -3.29 dB | -4.15 dB | -5.92 dB |

![Output against input power](linearity.png)

The dotted lines are the fits of slope 1 and 3, and the grey line marks the input P1dB.

## How it was made

`python3 -m arnquad.linearity summary` wrote this page from 28 runs of the linearity bench, 29.3 CPU minutes of simulation, at commit 990a0fc with a clean tree. `make linearity` makes it again with these commands:

```
make linearity
signoff sim signoff/arnquad.toml linearity --corner tt,ss_cold --samples 0 -j 2 --at pin=-40,-20,-15,-12,-10,-8,-7,-6,-5,-4,-2 --out build/linearity/compression
signoff sim signoff/arnquad.toml linearity --corner tt,ss_cold --samples 0 -j 2 --at pin=-26,-23,-20 --at tones=2 --at window=1u --out build/linearity/intercept
```
