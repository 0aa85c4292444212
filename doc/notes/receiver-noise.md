# Receiver noise estimate

The receiver_noise bench estimates the double-sideband noise figure of the LNA and the down-converter together, as the noise bench does for the down-converter alone. A 50 ohm source drives the LNA's input through `rf_antenna`, with HG at VDD, and the LNA's outputs feed the filter, the four followers and the switch stand-ins. The RF side runs an .ac and a .noise at the LO frequency, read across the R0 and R180 follower outputs. The IF side is the noise bench's own run of one amplifier at 4 MHz from 360 ohm, with the path resistor's noise taken out, and the mixer converts with the same factor, kmix = 2 sqrt(2) / pi. With h the transfer from the source's open-circuit voltage to the follower outputs, the source's noise at the outputs is 4kT 50 ohm h^2, and

F = N_RF / (4kT 50 h^2) + N_amp / (2 c^2 4kT 50 h^2)

where N_RF is the RF side's output noise, N_amp the amplifier's own output noise and c the conversion from the follower outputs to the IF output. The bench runs the RF side twice, with the LO at 433.92 MHz (`nf_db`, which the row `receiver_nf` judges) and at 915 MHz (`nf_915_db`). A second .noise at each frequency, read across the LNA's outputs, gives the LNA's own figure in place (`nf_lna_db`), and `lna_share_pct` is its part of the receiver's excess noise, 100 (F_LNA - 1) / (F - 1). `lna_gain_db` is the gain from half the source's open-circuit voltage to the LNA's outputs, loaded by the down-converter.

## Figures with the LNA

The receiver_noise bench at the three corners, with the LNA of `schematic/lna.sch` in front, the filter extracted and every other cell from its schematic:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| `nf_db`, LO 433.92 MHz | 5.68 dB | 4.63 dB | 7.16 dB |
| `nf_915_db`, LO 915 MHz | 8.71 dB | 6.97 dB | 11.06 dB |
| `nf_rf_db` | 4.91 dB | 4.25 dB | 5.73 dB |
| `nf_lna_db`, at the corner's temperature | 3.00 dB | 2.70 dB | 3.28 dB |
| `lna_share_pct` | 36.8% | 45.3% | 26.9% |
| `lna_gain_db` (915 MHz) | 27.8 dB (22.4 dB) | 28.6 dB (23.0 dB) | 26.7 dB (21.5 dB) |

The row's 7.5 dB holds at every corner, with 0.34 dB to spare at ff_hot, and the 6 dB goal at tt is met. With the LO at 915 MHz the LNA's gain is 5.4 dB lower, because its drains' poles sit below 1 GHz, and the estimate rises to 8.7 dB at tt and 11.1 dB at ff_hot, which no row judges. `nf_lna_db` refers the source to the corner's temperature, as the receiver's figure does; the LNA's own rows refer it to 290 K, which gives 3.07, 2.29 and 3.79 dB at 433.92 MHz.

## Figures with a stand-in for the LNA

Before the LNA existed, the bench ran with an ideal stand-in: a 50 ohm resistive match to VSS, a noiseless gain of 28 dB from the input to the open-circuit differential output, 50 ohm in series with each output, and the outputs at 0.6 V. The antenna port was 50 ohm with 250 fF at the input. The filter is extracted and every other cell is simulated from its schematic.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| `nf_db`, LO 433.92 MHz | 6.52 dB | 5.88 dB | 7.30 dB |
| `nf_915_db`, LO 915 MHz | 6.90 dB | 5.93 dB | 8.20 dB |
| `nf_rf_db` | 5.58 dB | 5.36 dB | 5.77 dB |
| `nf_lna_db` | 3.04 dB | 3.04 dB | 3.04 dB |
| `lna_share_pct` | 29.1% | 35.3% | 23.2% |
| `lna_gain_db` (915 MHz) | 26.2 dB (25.0 dB) | 26.1 dB (24.9 dB) | 26.3 dB (25.1 dB) |

At tt the estimate agrees with the Friis table of the architecture (6.5 dB for a 22.9 dB down-converter behind 28 dB). It meets the row's 7.5 dB at every corner, with 0.2 dB to spare at ff_hot, and misses the 6 dB goal at tt by 0.5 dB.

## Larger followers

The follower's gm remains the largest lever on the down-converter's noise. On a copy of the netlists, each follower was made 108/0.15 at 1.5 mA with its sink 300/0.5 over 100 ohm (the down-converter's attempt 10 in the design note "Amplifier noise at 4 MHz"), with the same stand-in in front.

| Figure | Kept design | Larger followers |
|---|---|---|
| Receiver `nf_db`, tt, ss_cold, ff_hot | 6.52, 5.88, 7.30 dB | 5.78, 5.27, 6.42 dB |
| Receiver `nf_915_db`, tt, ss_cold, ff_hot | 6.90, 5.93, 8.20 dB | 5.94, 5.19, 6.99 dB |
| Down-converter `nf_dsb_db`, tt, ss_cold, ff_hot | 22.9, 21.7, 24.2 dB | 21.5, 20.3, 22.7 dB |
| Down-converter `idd_ma`, tt, LO 915 MHz | 12.69 mA | 14.60 mA |

The kept design's down-converter figure at ff_hot is the README's, and every other figure in the table was run for this note. The larger followers meet the 6 dB goal at tt and take 0.9 dB off the worst corner, for 1.9 mA, which puts the down-converter over its 14 mA budget. They also change the gate load on which the filter's sequence rejection depends, and they lower the IF bandwidth (11.15 MHz at its worst corner in the down-converter's attempt). They are not in the design.

## Operating point at ss_cold

With the stand-in, each of the bench's nine analyses at ss_cold reached its operating point only through ngspice's transient fallback, as the noise bench's five did at that corner. The keepers in the amplifiers' first stage removed that (design note "Operating point found only by the transient fallback at -40 C"), and with the LNA no analysis of the bench needs it at any corner.
