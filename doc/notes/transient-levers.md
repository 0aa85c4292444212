# Cheaper whole-circuit transients

The irr, psrr and conversion benches now run their transients with the KLU solver and a relative tolerance of 1e-3, and psrr and conversion with a 40 ps ceiling on the step, as irr already had. The tones, window, settling, edges, source, loads and sample counts are unchanged. Each bench sets these on its own `.option` line above its `.tran` line. signoff writes the configuration's `reltol=1e-4` at the top of every run, and the deck's later `.option reltol=1e-3` takes its place, as the options that ngspice echoes after the run show. The model bench runs `benches/irr.sp` for its whole-circuit sample, so it takes the same settings.

Together the settings cut the time points by 39% on irr and by about 45% on psrr and conversion, and the Newton iterations by 44 to 50%. No figure moved by more than 0.44 dB, 0.02 dB of gain, 0.005 MHz of bandwidth or 0.06 mV of offset.

## Method

Each bench was first run through signoff at the point to be measured, and the rendered deck (`run.sp`) of that run was copied into a folder of its own under `build/levers/cases/`. Each lever was added to the copy just above its `.tran` line, and `rusage all` and `option` were added after each `run`. The copy was then run with the start-up file that signoff writes:

```
SPICE_USERINIT_DIR=build/levers/base-irr-tt/spice PDK=sky130A /usr/bin/time -v -o time.txt stdbuf -oL ngspice -b run.sp > run.log
PYTHONPATH=python python3 -m arnquad.irr build/levers/cases/irr-tt-base
```

The psrr and conversion copies were read with `arnquad.psrr` and `arnquad.conversion` in the same way. The signoff runs that gave the decks were:

```
signoff sim signoff/arnquad.toml irr --corner tt --samples 0 -j 1 --out build/levers/base-irr-tt
signoff sim signoff/arnquad.toml psrr --corner ss_cold --samples 2 -j 3 --out build/levers/base-psrr-ss
signoff sim signoff/arnquad.toml conversion --corner ss_cold --at temp=85 --at flo=433.92e6 --samples 0 -j 1 --out build/levers/base-conv-ss85
```

Sample N of a mismatch row runs with `.option seed=N` and `.param MC_MM_SWITCH=1`. The deck of irr sample 10 at ss_cold was made from the header of the psrr deck of sample 2 at ss_cold with the seed set to 10, the body of the irr deck, and the psrr deck's lines after `.endc`. Note that signoff writes the corner's parameters (vdd and the mismatch switch among them) a second time after `.endc`, and the last one wins, so a deck that keeps the tail of another corner's run silently runs at that corner's supply without mismatch. A first copy that kept the tail of the tt run gave 71.3 dB at ss_cold sample 10.

Every copy of a committed deck gave exactly signoff's figure for the same run: irr at tt 70.8629 dB, psrr at ss_cold sample 2 48.3936 dB, and conversion at ss_cold and 85 C 13.546 dB and 11.265 MHz. The hand-made deck of irr sample 10 at ss_cold gave 46.5137 dB, against the 46.5 dB of that sample in the last CI run.

CPU is the user and system time of the ngspice process. Time points are the lines of the wrdata record, which equal the length of the time vector (ngspice's "Accepted timepoints"). For irr they are given for the wanted and the image run, which had equal counts throughout. The runs shared the machine's eight cores with other work, up to five of these at once, and two runs of the same deck differed by up to 23% in CPU (conversion 107.5 and 87.4 s, irr at tt 195.7 and 175.8 s). The iteration counts do not depend on the load.

## Measurements

Only irr prints a floor. The psrr and conversion extractors print none, so their rows have no floor to judge.

### irr

| Lever | Corner, sample | CPU | Time points | irr_db | irr_floor_db | Floor less figure | gain_db | offset_mv |
|---|---|---|---|---|---|---|---|---|
| Committed | tt, none | 195.7 s, 175.8 s | 78,943 | 70.8629 | 100.0010 | 29.14 dB | 14.5016 | 6.2081 |
| KLU | tt, none | 159.7 s, 166.0 s | 78,943 | 70.8629 | 100.0010 | 29.14 dB | 14.5016 | 6.2081 |
| reltol 1e-3 | tt, none | 96.4 s | 48,592 | 70.6592 | 99.0839 | 28.42 dB | 14.4994 | 6.1528 |
| KLU and reltol 1e-3 | tt, none | 106.9 s | 48,592 | 70.6592 | 99.0839 | 28.42 dB | 14.4994 | 6.1528 |
| Committed | ss_cold, 10 | 202.5 s | 78,943 | 46.5137 | 95.8424 | 49.33 dB | 14.9456 | 12.8576 |
| KLU | ss_cold, 10 | 182.9 s | 78,943 | 46.5137 | 95.8424 | 49.33 dB | 14.9456 | 12.8576 |
| reltol 1e-3 | ss_cold, 10 | 115.3 s | 47,985 | 46.5044 | 95.7909 | 49.29 dB | 14.9419 | 12.8128 |
| KLU and reltol 1e-3 | ss_cold, 10 | 108.9 s | 47,985 | 46.5044 | 95.7909 | 49.29 dB | 14.9419 | 12.8128 |

The irr bench already runs with a 40 ps ceiling (design note "Image-rejection floor at the typical corner"), so the third lever does not apply to it.

### psrr

| Lever | Corner, sample | CPU | Time points | psrr_i_db | psrr_q_db | psrr_db |
|---|---|---|---|---|---|---|
| Committed | ss_cold, 2 | 184.1 s | 150,185 | 56.9626 | 48.3936 | 48.3936 |
| KLU | ss_cold, 2 | 166.0 s | 150,185 | 56.9626 | 48.3936 | 48.3936 |
| reltol 1e-3 | ss_cold, 2 | 111.7 s | 100,164 | 57.1645 | 48.1813 | 48.1813 |
| 40 ps ceiling | ss_cold, 2 | 181.0 s | 135,240 | 56.9591 | 48.3911 | 48.3911 |
| KLU and reltol 1e-3 | ss_cold, 2 | 91.9 s | 100,164 | 57.1645 | 48.1813 | 48.1813 |
| reltol 1e-3 and 40 ps | ss_cold, 2 | 88.7 s | 82,171 | 56.6977 | 48.1892 | 48.1892 |
| All three | ss_cold, 2 | 77.9 s, 78.1 s | 82,171 | 56.6977 | 48.1892 | 48.1892 |

### conversion

| Lever | Corner | CPU | Time points | gain_db | bw_mhz |
|---|---|---|---|---|---|
| Committed | ss_cold, 85 C | 107.5 s, 87.4 s | 85,117 | 13.5460 | 11.2648 |
| KLU | ss_cold, 85 C | 109.5 s, 77.7 s | 85,117 | 13.5460 | 11.2648 |
| reltol 1e-3 | ss_cold, 85 C | 76.8 s | 57,709 | 13.5500 | 11.2622 |
| 40 ps ceiling | ss_cold, 85 C | 105.5 s | 75,301 | 13.5427 | 11.2640 |
| KLU and reltol 1e-3 | ss_cold, 85 C | 58.0 s | 57,709 | 13.5500 | 11.2622 |
| reltol 1e-3 and 40 ps | ss_cold, 85 C | 52.9 s | 46,771 | 13.5463 | 11.2613 |
| All three | ss_cold, 85 C | 43.3 s | 46,771 | 13.5463 | 11.2613 |

### The kept settings through signoff at tt

Each changed bench was run once more through signoff at tt without mismatch, and each committed deck was copied from that run's `run.sp` with the two lines put back and run by hand as above. signoff's irr run at tt gave exactly the figures of the hand run with the same settings, and its conversion run at ss_cold and 85 C exactly those of the "all three" row (`signoff sim signoff/arnquad.toml conversion --corner ss_cold --at temp=85 --at flo=433.92e6 --samples 0 -j 1 --out build/levers/final-conversion-ss85`).

```
signoff sim signoff/arnquad.toml irr --corner tt --samples 0 -j 1 --out build/levers/final-irr
signoff sim signoff/arnquad.toml psrr --corner tt --samples 0 -j 1 --out build/levers/final-psrr
signoff sim signoff/arnquad.toml conversion --corner tt --samples 0 -j 1 --out build/levers/final-conversion
```

| Bench at tt | Point | Committed (by hand) | Time points | Kept settings (signoff) | Time points |
|---|---|---|---|---|---|
| irr | 433.92 MHz | 70.8629 dB, floor 100.0010 dB, 14.5016 dB, 6.2081 mV | 78,943 | 70.6592 dB, floor 99.0839 dB, 14.4994 dB, 6.1528 mV | 48,592 |
| psrr | 433.92 MHz | I 72.3319 dB, Q 59.2887 dB | 153,207 | I 71.8883 dB, Q 59.3761 dB | 84,247 |
| conversion | -40 C | 15.5040 dB, 14.9654 MHz | 91,702 | 15.5000 dB, 14.9645 MHz | 49,199 |
| conversion | 85 C | 13.8723 dB, 13.8621 MHz | 89,881 | 13.8619 dB, 13.8658 MHz | 46,771 |
| conversion | LO 300 MHz | 14.3661 dB, 15.5827 MHz | 73,256 | 14.3614 dB, 15.5817 MHz | 37,794 |
| conversion | LO 930 MHz | 13.6198 dB, 13.5481 MHz | 157,514 | 13.6029 dB, 13.5528 MHz | 91,132 |

The largest move is the psrr bench's I channel at tt, by 0.44 dB, 13 dB above the Q channel that sets the figure. The typical rejection fell by 0.20 dB and its floor by 0.92 dB, and it still sits 28.4 dB below the floor.

The model bench holds the whole circuit's rejection at least 20 dB below its floor. With the kept settings the irr runs above leave 28.4 dB at tt without mismatch and 49.3 dB at ss_cold sample 10. The model bench itself, with its samples 1 and 2 at each corner, was not rerun.

## Which levers were kept

Every lever met the rule that no figure moves by more than 0.5 dB (0.1 dB of gain, 0.1 MHz of bandwidth, 0.5 mV of offset) and that the rejection stays at least 10 dB below its floor, so all three were kept and none was dropped.

The relative tolerance carries most of the saving. It removed 39% of the time points on irr and a third on psrr and conversion, and 38 to 46% of the iterations.

KLU gave exactly the same time points and figures as the default solver (ngspice 45 here uses Sparse 1.3 unless `.option klu` is given). In the runs with `rusage all`, device loading took about 70% of the transient and the matrix factorization about 17%. KLU cut the factorization by 14 to 26%, which with the solve is 3 to 5% of the run. In twelve pairs of runs with and without KLU, not all run at the same time, the CPU changed by +11% to -25%, -10% in the median, so its gain is of the order of the load's own spread. It was kept because it moves nothing.

The 40 ps ceiling alone removed 10 to 12% of the time points and 7 to 9% of the iterations, and about 2% of the CPU in one run of each bench. With the relative tolerance at 1e-3 it removed a further 18 to 19% of the points and 15 to 16% of the iterations, because the looser tolerance lets the step grow to the ceiling more often. It was kept with the tolerance.

## CI estimate

The CI run at 538ac3b took 334 CPU minutes. The table scales each bench by the ratio of the measured CPU (the lower figure) and of the iteration counts (the higher) of the kept settings against the committed ones. The model bench's six whole-circuit irr runs took about 31.8 of its 43.1 minutes and are scaled as irr, and the rest of CI (2.7 minutes) is unchanged.

| Bench | Runs | CPU minutes at 538ac3b | Ratio kept against committed | Estimate |
|---|---|---|---|---|
| irr | 31 | 159.6 | 0.54 to 0.58 | 86 to 93 min |
| psrr | 15 | 86.4 | 0.42 to 0.51 | 37 to 44 min |
| conversion | 12 | 42.2 | 0.44 to 0.58 | 19 to 25 min |
| model | 6 | 43.1 | 0.54 to 0.58 on 31.8 min | 28 to 30 min |
| rest | 19 | 2.7 | 1 | 2.7 min |
| all | 83 | 334.0 | | 173 to 193 min |

The conversion bench's ratio spans its LO at 930 MHz, where the time points fell by 42% against 45 to 48% at the other points.

## The CI run

`.ci/run` on a clean clone of commit 16b4da9, with an empty HOME and nothing else running, ended SIGNOFF PASS on all three configurations in 18.3 minutes of wall time on eight cores. `tools/run_minutes.py` read 122.0 CPU minutes in the benches: irr 59.5, psrr 24.1, model 21.4 (nine runs, three more than before for the `erf_abs` row), conversion 15.0 and the rest 2.0. That is well under the estimate above, because the machine was faster than the one of the run at 538ac3b. The model's block analyses, whose decks did not change, took 57 to 68 s a sample against 101 to 117 s there, a factor of about 1.7, so the same CI on a machine as slow as that one would need near 210 CPU minutes. Every figure stayed within the tolerances above of the run at 538ac3b: the worst image rejection with mismatch 46.50 dB, the typical 70.66 dB (floor 99.08 dB), supply rejection 48.19 dB, gain 12.83 dB, bandwidth 11.26 MHz, offset 29.44 mV and the model's agreement +0.33 dB at its widest.

## The schematic at tt

The datasheet's run of the benches on the schematics of the drawn cells, at commit 16b4da9 (`make datasheet-runs`), read the typical rejection at 93.75 dB with its floor at 103.51 dB, 9.76 dB apart, so `irr_floor_margin_typical` misses there and the run exits with status 1. That run is not a sign-off, because every sign-off bench simulates the extracted core. With the committed settings the schematic read 95.98 dB with its floor at 103.75 dB (design note "Switch core netlist with merged fingers"), 7.8 dB apart, so it was already within 10 dB of its floor before the levers, and the 2.2 dB between the two readings is a difference of two lower bounds.

## Truncation tolerance

ngspice's truncation tolerance (`trtol`, 7 by default) scales the local truncation error that sets each time step. A value of 14 was measured on the tree with the first-stage keepers and the lifts at 46/1, before the lifts became 42/1 (design note "Operating point found only by the transient fallback at -40 C"), as a separate `.option trtol=14` line above the `.tran` line of a copy of each rendered deck. The decks were rendered by signoff at each point and run by hand as under "Method", and read by the bench's own extractor. CPU is the user and system time from `/usr/bin/time -v`, beside other work on the machine's eight cores, so it scatters by 10 to 20% from run to run. The points are the lines of the wrdata record.

The worst ss_cold sample is that of the last CI run: irr sample 6 (the lowest rejection at ss_cold) and psrr sample 5. The keepers add two devices to each amplifier, and ngspice draws a device's mismatch in netlist order, so every device after them (the rest of the I amplifier, the Q amplifier and the bias cell) now takes another draw. Sample 6 of irr at ss_cold is therefore not the same draw as in that CI run, and neither are the other samples below. The irr sample 2 at ff_hot was added because it held the least floor margin in that CI run, for both the irr floor row and the model bench's floor row. Conversion has no samples, and its ss_cold point is 85 C, where the bandwidth is lowest.

| Bench | Point | trtol | CPU | Points | Figures |
|---|---|---|---|---|---|
| irr | tt, no mismatch | 7 | 111.6 s | 48,592 | irr_db 70.5924, floor 99.1663, floor_margin_db 28.5739, gain_db 14.2268, offset_mv 6.0659 |
| irr | tt, no mismatch | 14 | 97.7 s | 43,736 | irr_db 70.8122, floor 99.0292, floor_margin_db 28.2170, gain_db 14.2235, offset_mv 6.1464 |
| irr | ss_cold, sample 6 | 7 | 120.2 s | 47,985 | irr_db 54.6882, floor 95.9910, floor_margin_db 41.3028, gain_db 14.5198, offset_mv 1.9945 |
| irr | ss_cold, sample 6 | 14 | 110.8 s | 43,736 | irr_db 54.7059, floor 95.9915, floor_margin_db 41.2856, gain_db 14.5313, offset_mv 2.0265 |
| irr | ff_hot, sample 2 | 7 | 94.5 s | 46,771 | irr_db 60.9708, floor 107.5237, floor_margin_db 46.5528, gain_db 12.6889, offset_mv 9.9715 |
| irr | ff_hot, sample 2 | 14 | 84.9 s | 43,129 | irr_db 60.9272, floor 107.2023, floor_margin_db 46.2751, gain_db 12.6863, offset_mv 9.9465 |
| psrr | tt, no mismatch | 7 | 87.8 s | 83,765 | psrr_i_db 72.0447, psrr_q_db 58.5026, psrr_db 58.5026 |
| psrr | tt, no mismatch | 14 | 79.7 s | 74,579 | psrr_i_db 66.9441, psrr_q_db 58.0769, psrr_db 58.0769 |
| psrr | ss_cold, sample 5 | 7 | 89.3 s | 81,883 | psrr_i_db 57.0345, psrr_q_db 54.6273, psrr_db 54.6273 |
| psrr | ss_cold, sample 5 | 14 | 84.2 s | 74,974 | psrr_i_db 59.5643, psrr_q_db 56.6060, psrr_db 56.6060 |
| conversion | tt, 85 C | 7 | 52.3 s | 46,771 | gain_db 13.5213, bw_mhz 14.6989 |
| conversion | tt, 85 C | 14 | 41.2 s | 43,736 | gain_db 13.5165, bw_mhz 14.7020 |
| conversion | ss_cold, 85 C | 7 | 48.8 s | 46,771 | gain_db 13.1898, bw_mhz 12.1070 |
| conversion | ss_cold, 85 C | 14 | 48.3 s | 43,129 | gain_db 13.1903, bw_mhz 12.1081 |

The copies at trtol 7 reproduce signoff: its irr run at tt gave the figures of the first row, and its conversion run at tt and 85 C those of the first conversion row, to every digit that it prints.

A truncation tolerance of 14 removed 6 to 11% of the time points. Only the conversion bench keeps it, as `trtol=14` on its `.option` line. Every one of its eight tones moved by 0.005 dB or less at both points, and the bandwidth by 0.003 MHz. The irr bench leaves it out, because the floor margin at tt fell by 0.36 dB and the floor at ff_hot sample 2 by 0.32 dB, although every floor stayed at least 28 dB above its figure. The psrr bench leaves it out, because the rejection moved by 0.43 dB at tt and by 2.0 dB at ss_cold sample 5, and the I channel at tt by 5.1 dB. The model bench runs the irr deck for its whole circuit, so it has no truncation tolerance either.

The irr bench was later tried with `trtol=14` once more, because the rule for keeping it is that every figure stays within 0.3 dB and every floor row keeps its margin, and the floor rows' limits (10 dB for irr, 20 dB for the model) sat far below the floors measured above. With the kept 42/1 lifts it was run through signoff (a copy of the configuration with a second irr bench whose deck adds `trtol=14`) on samples 1 and 2 at ss_cold and ff_hot:

| Point | irr_db, trtol 7 | trtol 14 | Floor margin, trtol 7 | trtol 14 | Time points, trtol 7 | trtol 14 |
|---|---|---|---|---|---|---|
| ss_cold, sample 1 | 57.8599 | 57.6162 | 42.45 dB | 42.21 dB | 47,985 | 43,736 |
| ss_cold, sample 2 | 66.8692 | 66.9255 | 34.22 dB | 34.68 dB | 47,985 | 43,736 |
| ff_hot, sample 1 | 66.1416 | 65.9378 | 38.56 dB | 38.12 dB | 46,771 | 43,129 |
| ff_hot, sample 2 | 61.0995 | 61.0147 | 45.55 dB | 45.41 dB | 46,771 | 43,129 |

Those four points passed the rule, but the model bench's whole-circuit run of tt sample 1, which is the irr deck, then read 57.66 dB with its floor at 73.80 dB, against 62.62 dB and 99.44 dB for the same sample at trtol 7. The model's own figure for that sample is 62.60 dB, so `model_agreement` read +4.94 dB, over its limit of 4 dB, and `model_floor_margin` 16.1 dB, under its 20 dB. A truncation error that is coherent with the IF tone appears at some points and not at others, so the irr bench keeps the default tolerance, and four points that pass are no evidence for the rest.

A later measurement of CI's CPU must therefore come from the other levers. The `erf_abs` row of the model bench now runs its held .ac alone (`mixer = 0`), which leaves out about a hundred seconds of driver and mixer transients at each of three corners that the figure never read, and the receiver's third-harmonic response runs outside CI.

The conversion bench took 12.4 CPU minutes in the CI run at commit ead8413, so 6 to 8% fewer points save about one CPU minute of the 116 there. The truncation tolerance alone does not take CI under 110 CPU minutes.

With `trtol=14` on the conversion deck's `.option` line, signoff's own runs at tt, 85 C and at ss_cold, 85 C gave exactly the figures of the hand runs above. Over all twelve of its CI points the worst gain is 12.54 dB at ff_hot, 85 C (12.37 dB with the LO at 300 MHz and 11.57 dB at 930 MHz), and the least bandwidth 12.11 MHz at ss_cold, 85 C, against 12.5, 12.4, 11.6 dB and 12.1 MHz in the CI run at commit ead8413. With the lifts at 42/1 the twelve points gave 12.53, 12.37 and 11.56 dB and 12.13 MHz. At the seven points that also ran through signoff at trtol 7 with the 46/1 lifts (tt at -40 and 85 C, tt and ss_cold with the LO at 300 and 930 MHz, ss_cold at -40 C) the gain moved by 0.016 dB at most and the bandwidth by 0.007 MHz.
