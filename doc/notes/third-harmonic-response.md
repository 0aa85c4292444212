# Third-harmonic response of the receiver

The 25% four-phase LO has a strong third harmonic, and the down-converter translates a tone near three times the LO frequency into the IF as it does the wanted tone, only weaker. With the LO at 300 MHz a tone at 904 MHz (3 fLO + 4 MHz) lands at +4 MHz in I + jQ, on the wanted channel. The specification's band runs from 300 to 930 MHz, so whenever the LO is below about 310 MHz such a tone lies in the band and may be a strong signal that the receiver must tolerate. On the down-converter alone, from a 100 ohm source with the core extracted, the tone at 904 MHz sits 34.1 dB below the wanted tone at tt (the design review's third round).

## Bench

The receiver_h3 bench runs the whole receiver at tt without mismatch: a 50 ohm antenna source through `rf_antenna` into the LNA in high gain, the LNA's outputs into the down-converter, the LO at 300 MHz. It runs the wanted tone at 304 MHz and then the tone at 904 MHz, each at -50 dBm available (receiver_irr's level), and projects I + jQ onto +4 MHz over 0.5 us after 0.1 us of settling. `python -m arnquad.harmonic` prints `h3_db`, how far the second run's output at +4 MHz sits below the first's, with the floor of the same projection. No row judges it, because CI's CPU budget has no room for its two transients; `make harmonic` runs it at tt with a record, the datasheet shows it, and the goal of 60 dB stands in `signoff/pending`.

## Measured with the LNA

With the LNA in front the tone at 904 MHz reads 39.1 dB below the wanted tone at 304 MHz (`h3_db` 39.09 dB at tt, floor 88.5 dB, so 49.4 dB of floor margin). The LNA's gain into the down-converter falls from 29.3 dB at 304 MHz to 22.5 dB at 904 MHz (its lna_ac bench at tt), because its drains carry their poles below 1 GHz, and the receiver gains about 5 dB over the down-converter alone. The rest of the LNA's 6.8 dB does not carry over one for one, because the down-converter's own third-harmonic conversion depends on its source, which is now the LNA's followers rather than 100 ohm.

## Measured with stand-ins for the LNA

Before the LNA existed, the bench ran with ideal stand-ins: a 50 ohm resistive match, a noiseless gain of 28 dB from the input to the open-circuit differential output, and 50 ohm in series with each output. Two copies of the stand-in add noiseless real poles after the match, which model a band shape without the LNA's other properties. The antenna port was 50 ohm with 250 fF at the input.

| LNA stand-in | Its response at 904 MHz against 304 MHz | `h3_db` | Floor less the figure | Receiver `nf_db`, LO 300 MHz |
|---|---|---|---|---|
| Flat | 0 dB | 33.94 dB | 68.2 dB | 6.32 dB |
| One pole at 750 MHz | -3.24 dB | 37.17 dB | 64.7 dB | 6.68 dB |
| Two poles at 400 MHz (a low-band response) | -11.76 dB | 45.67 dB | 56.0 dB | 8.80 dB |

The response at 904 MHz against 304 MHz is calculated from the poles, and `h3_db` rises by 3.23 and 11.73 dB, within 0.03 dB of it, as a linear front end should. Each `h3_db` is one run at tt, and the noise figures come from the receiver_noise bench at tt with `--at flo=300e6`.

## Whether a low-band response can lift it

The goal needs about 26 dB more loss at 904 MHz than at 304 MHz, a frequency ratio of three. A fixed response cannot provide it, because with the LO near 900 MHz a tone at 904 MHz is wanted. The response must therefore be switched in only while the LO is below about 310 MHz, where 3 fLO + 4 MHz lies in the band, and switched out for every higher LO. A switched MIM capacitor on each drain suits the LNA, because it has the same form as the low-gain shunt resistors with their series MIM capacitors: the drains' DC does not move when it switches, and in the high band the only cost is the switches' off capacitance on the drains.

Real poles do not reach the goal. A pole near 400 MHz gives about 6 dB of the needed loss and costs about 2 dB of gain at 304 MHz. Two such poles measured 45.7 dB with the flat stand-in, 14 dB short of 60 dB, and at the stand-in's fixed gain they raised the receiver's estimate at LO 300 MHz from 6.7 to 8.8 dB. About five poles would be needed for 60 dB, at about 10 dB of gain in the band. Raising the load resistance as the capacitance is switched in would hold the gain at 304 MHz, but the load resistors carry DC, so the drains would step at each switch until the slow common-mode loop restored them, the step that the LNA's gain switch is built to avoid. On the common-gate drain (about 700 ohm and 300 fF) a pole at 400 MHz needs about 270 fF more, and the common-source drain three times that.

Added to the real LNA's own 39.1 dB, two such poles would give about 51 dB by the same dB-for-dB rule, which was not simulated. A low-band response in the LNA can thus lift the receiver to about 50 dB without costing the high band. The remaining 15 dB needs a sharper band select for the low band (an off-chip filter ahead of the LNA, or a switched LC trap near 900 MHz), or a mixer that rejects the third harmonic itself.

## Not run

A switched drain capacitor was not simulated in transistors, nor its off capacitance's effect on the high band, the match and the outputs' balance. The figures are at tt only, without mismatch. The tone at 896 MHz, which lands at -4 MHz (35.1 dB below the wanted tone on the down-converter alone), was not run with the LNA.
