# Operating point found only by the transient fallback at -40 C

With the new amplifier first stage and the degenerated follower sinks together, ngspice's Newton iteration no longer found the operating point of some whole-circuit decks at -40 C. Gmin stepping and source stepping both failed, and ngspice fell back to a transient operating point, which signoff reports as a note. In the CI runs at commits ed13a6a and ead8413 this happened in stability at tt and ss_cold at -40 C (nine times a run, once for each .op and .ac), in nine of the ten irr samples and all five psrr samples at ss_cold, in the noise run at ss_cold, and in four of the conversion runs at -40 C or ss_cold. The model bench's own decks, which signoff does not read for the note, fell back too: every block deck of both samples at ss_cold and all but the eMIX deck of the `erf_abs` run there, and the switch deck with every switch open in two runs at tt.

## How it was counted

Every deck and point that CI runs was rendered by signoff from a copy of the configuration whose irr, psrr, conversion and current decks hold a lone `op` in place of their transients, with the stability, startup, noise and lo_drive decks as they are, and the model bench replaced by a script that renders its block decks as they are and its transients (the LO drivers, the two eMIX runs and the whole-circuit irr deck) as a lone `op`. That is 77 runs: irr 31, psrr 15, conversion 12, stability 6, startup 6, noise 3, lo_drive 3, current 1, and the model bench's 9 (samples 1 and 2 at every corner and the `erf_abs` run at every corner). A run counts once however many of its analyses fell back.

| Bench | Runs | Fallback before | Keepers with 46/1 lifts, old switch deck | Kept design (42/1 lifts, switch deck with gmin) |
|---|---|---|---|---|
| irr | 31 | 9 (ss_cold samples 1 to 8 and 10) | 0 | 0 |
| psrr | 15 | 5 (ss_cold, every sample) | 0 | 0 |
| conversion | 12 | 4 (tt and ss_cold at -40 C, ss_cold at 300 and 930 MHz) | 0 | 0 |
| stability | 6 | 2 (tt and ss_cold at -40 C) | 0 | 0 |
| noise | 3 | 1 (ss_cold) | 0 | 0 |
| startup, lo_drive, current | 10 | 0 | 0 | 0 |
| model | 9 | 5 (the block decks at ss_cold in samples 1 and 2 and `erf_abs`, and the switch deck at tt in sample 1 and `erf_abs`) | 4 (the switch deck at ss_cold in samples 1 and 2 and `erf_abs`, and at tt in sample 1) | 0 |
| all | 77 | 26 | 4 | 0 |

## Cause

A DC sweep of the supply in the noise deck at ss_cold shows it. Below about 1.1 V, VBP sits at 0 V and every regular-Vt PMOS source (tail, lifts, MPB, the output stage's sources) is in weak inversion, because the PMOS threshold is near 1 V at ss and -40 C. There the first stage has a branch on which its outputs follow VDD, the inputs follow the outputs through the feedback resistors, the pair is off and X is too low to turn the second stage on. The lifts are as weak as everything else on that branch. The sweep jumps between that branch and the intended state from 0.7 to 1.1 V, and above 1.14 V it is smooth. Source stepping follows the branch from 0 V and fails where it ends, and gmin stepping fails the same way. From the full supply the intended state is the only one, which is why the transient fallback reaches it.

So the trace of the first version of this note (the CMFB's CMC node and replica drain, biased by MPB's 4 uA alone while the error pair is off) was the symptom. Whether Newton converges depends on the ratio of what the loads keep with the outputs at VDD (4 x MPB) to the lift current: every sizing that converged without the fallback had the latch back at the full supply, and every sizing without the latch fell back.

## Attempts

Each attempt was checked on copies of twelve rendered decks that fell back (noise, stability at tt and ss_cold at -40 C, irr and psrr ss_cold samples, two conversion runs, and the model's switch, held, amplifier and eMIX decks), with the operating point's output voltages beside the count.

| # | Change | Decks that fell back | Outputs at the operating point | Startup |
|---|---|---|---|---|
| 1 | MPB 12/1 (8 uA), the fix the first trace suggested | 0 of 12 | 1.41 to 1.62 V, the latch at VDD | not run, the latch is a DC solution |
| 2 | MPB 12/1 and lifts 100/1 together (8 uA against about 56 uA) | 9 of 12 | | not run |
| 3 | MPB 9/1 (6 uA) | 10 of 12 | | not run |
| 4 | Lifts 30/1 and 20/1 (about 17 and 12 uA) | 1 and 0 of 12 | at VDD, or I at 1.46 V and Q at VDD | not run |
| 5 | Low-Vt lifts 5/1 in place of the lifts | 0 of 12 | 70 to 100 mV below VCM (56 uA a lift at tt) | not run |
| 6 | A low-Vt keeper beside each lift: 1/4, 1/2 and 2/2 | 0 of 12 each | 5 to 6, 11 to 14 and 24 to 28 mV lower than before | 1/4 with 50/1 lifts: settles at every corner, power-up 7.83 us at ss_cold, 85 C |
| 7 | Keeper 1/4 with the lifts at 46/1 | 0 of 12, and 4 of the 77 runs (the switch deck) | 1.0 to 6.7 mV below VCM | settles at every corner, 6.95 us at worst, but 10.4 us at the crossing ff, 1.98 V, 85 C with high RC (9.26 us before) |
| 8 | Keeper 1/4 with the lifts at 42/1 (kept) | 0 of 12, and none of the 77 runs with the switch deck's gmin | -1.6 to +2.9 mV from VCM | settles at every corner, 6.35 us at worst, 8.62 us at that crossing |

The keeper conducts before the regular devices as the supply rises, so X rises and the second stage holds the outputs low on the way up, and the branch at VDD never forms. The same sweep with the keepers converges at every step: X follows VDD from 0.3 V, the outputs stay at 0 V up to 0.84 V, and from there they rise smoothly to VCM. With the 50/1 lifts the keeper's 2 to 5 uA lowered the output common mode by 5 to 7 mV, and the outputs, which follow VCM up, reached 20 mV of its final value later (power-up 7.01 to 7.83 us at ss_cold, 85 C). Taking the lifts to 46/1 gave back the keeper's current, but the outputs still sat up to 6.7 mV below VCM, and at the crossed corner with the slowest VCM (ff, 1.98 V, 85 C, high RC, about 1.9 us of time constant) the power-up grew from 9.26 to 10.4 us. There the outputs sit far enough below VCM that each millivolt of common mode moves the moment they come within 20 mV of VCM's final value by a few tenths of a microsecond. At 42/1 the lifts centre the outputs on VCM at every corner, and that crossing settles in 8.62 us (7.69 us with 38/1).

| Point | Lift, 42/1 | Keeper | Outputs less VCM, before | 46/1 and keeper | 42/1 and keeper |
|---|---|---|---|---|---|
| tt, -40 C | 25.7 uA | 3.9 uA | +1.9 mV | -1.1 mV | +2.9 mV |
| tt, 85 C | 23.5 uA | 2.5 uA | -1.7 mV | -2.6 mV | +1.8 mV |
| ss_cold, -40 C | 26.6 uA | 3.1 uA | -2.3 mV | -3.8 mV | +0.9 mV |
| ss_cold, 85 C | 24.5 uA | 2.0 uA | -7.1 mV | -6.7 mV | -1.6 mV |
| ff_hot, -40 C | 24.7 uA | 4.7 uA | +3.2 mV | -1.0 mV | +2.3 mV |
| ff_hot, 85 C | 22.5 uA | 3.0 uA | -0.1 mV | -2.0 mV | +1.6 mV |

The lifts' 22.5 to 26.6 uA at the operating point, with the keepers' current beside them, still stand against the 13.6 to 15.7 uA that the loads keep with the outputs at VDD (4 x MPB, 42 against 24 um of the same device), and the startup bench's second run settles within 0.7 us at every corner.

## The switch deck of the model

The model's switch deck runs at a relative tolerance of 1e-6 with a voltage tolerance of 1e-9, because its conductances come from a few millivolts across each switch. With the keepers it still fell back at ss_cold (every analysis of sample 1) and at tt sample 1 (the four analyses with every switch open). This is not a second state: a `.nodeset` of the outputs at the operating point still fell back, and the same deck converged at the configuration's tolerance of 1e-4. It converged with the switch core removed, or with both amplifiers replaced by resistors, and still fell back with one amplifier, the followers, the drivers or the decoupling removed. These did not help: `itl1=2000`, `abstol=1e-10`, `vntol=1e-6`, `reltol=1e-5`, KLU, 200 gmin and source steps, a first `op` at 1e-4 before the one at 1e-6, the follower outputs' resistors to VCM at 100 and 10 Mohm, and `rshunt=1e12`. `rshunt=1e9` converged but moved the conductances by 0.4%.

A junction gmin of 1e-9 S (`.option gmin=1e-9`, the default is 1e-12) converges at every point. Alone it let the follower outputs, with every switch open, sink to 0.09 V through their junctions against the 1 Gohm to VCM, which moved the follower impedance by 0.3%, so those resistors are now 1 Mohm (a load of about 1e-4 on the follower outputs). Against the old deck at ff_hot, where both converged, the conductances moved by 0.08% and the follower impedance by 0.013%, and against the fallback at ss_cold and tt by at most 0.15% and 0.04%.

## Results with the fix

The 77 runs above find every operating point by Newton, gmin or source stepping, and every one that prints the outputs has them within 20 mV of VDD / 4. The startup bench, both runs, at every corner at -40 and 85 C:

| Corner | Ramp, before | Ramp, after | From VDD, before | From VDD, after | Stuck |
|---|---|---|---|---|---|
| tt, -40 C | 4.81 us | 4.75 us | 0.34 us | 0.34 us | none |
| tt, 85 C | 5.36 us | 5.10 us | 0.52 us | 0.51 us | none |
| ss_cold, -40 C | 6.07 us | 5.78 us | 0.65 us | 0.69 us | none |
| ss_cold, 85 C | 7.01 us | 6.35 us | 0.56 us | 0.55 us | none |
| ff_hot, -40 C | 3.85 us | 3.89 us | 0.34 us | 0.34 us | none |
| ff_hot, 85 C | 4.24 us | 4.14 us | 0.51 us | 0.50 us | none |

VCM's own settling (4.0 to 6.2 us) did not move. The ramp times follow the outputs' common mode against VCM, which the outputs carry while they follow VCM up, so the power-up now settles 0.66 us earlier at its worst (ss_cold, 85 C).

The benches that the keepers can move, before (the lifts alone) and after (the kept design), against the README's results. Before, the runs at -40 C and at ss_cold reached their operating point through the fallback. The stability, startup and noise figures are from the real decks in the 77-run checks. irr at tt and conversion at ss_cold, -40 C before are hand runs of the rendered decks with the old netlist, and after are signoff runs, the conversion run with the bench's truncation tolerance of 14 (design note "Cheaper whole-circuit transients"). The supply current before is the README's.

| Bench | Point | Before | After | README (worst) |
|---|---|---|---|---|
| stability, pm_deg | tt, -40 / 85 C | 86.77 / 76.17 deg | 86.78 / 76.24 deg | |
| stability, pm_deg | ss_cold, -40 / 85 C | 92.84 / 81.20 deg | 92.82 / 81.40 deg | |
| stability, pm_deg | ff_hot, -40 / 85 C | 78.30 / 68.20 deg | 78.30 / 68.22 deg | 68.2 deg, ff_hot, 85 C |
| stability, tail_margin_mv | ss_cold, -40 C | 275.3 mV | 271.9 mV | |
| noise, nf_dsb_db | tt / ss_cold / ff_hot | 22.93 / 21.69 / 24.25 dB | 22.93 / 21.69 / 24.24 dB | 22.9 dB at tt, 24.2 dB at ff_hot |
| noise, amp_input_nv | tt / ss_cold / ff_hot | 1.961 / 1.269 / 2.804 nV/rtHz | 1.957 / 1.267 / 2.799 nV/rtHz | |
| conversion | ss_cold, -40 C | 14.599 dB, 13.154 MHz | 14.570 dB, 13.161 MHz | 12.5 dB (ff_hot), 12.1 MHz (ss_cold, 85 C) |
| current | tt | 12.7 mA | 12.68 mA | 12.7 mA |
| irr, no mismatch | tt | 70.57 dB, floor 99.74 dB, margin 29.16 dB, 14.220 dB, 6.06 mV | 70.48 dB, floor 101.55 dB, margin 31.07 dB, 14.209 dB, 6.06 mV | 70.6 dB, floor margin 29.2 dB |
| lo_drive, gap_ps | ff_hot | 25.88 ps | 25.88 ps | 25.9 ps |

Every figure holds its row's margin. The typical floor moved by 1.8 dB (it read 99.17 dB with the 46/1 lifts), because it is the level of the empty bins beside the tone, a numerical residue that moves by a dB or two with small changes to the circuit (design note "Cheaper whole-circuit transients"). Over the twelve conversion points the worst gain is 12.53 dB (ff_hot, 85 C), 12.37 dB with the LO at 300 MHz and 11.56 dB at 930 MHz, and the least bandwidth 12.13 MHz (ss_cold, 85 C).

The keepers add two devices to each amplifier, and ngspice draws each device's mismatch in netlist order, so every device after them (the rest of the I amplifier, the Q amplifier and the bias cell) takes another draw in every mismatch sample. The mismatch rows are therefore new samples, and they were run whole on the kept design, through signoff at every corner with the rows' own samples (`signoff sim signoff/arnquad.toml irr psrr model -j 2`, 55 runs, none of which needed the fallback):

| Row | CI run at commit ead8413 | Kept design |
|---|---|---|
| irr_mismatch, worst of 30 | 52.5 dB (ff_hot, sample 6) | 54.5 dB (ss_cold, sample 6) |
| irr_floor_margin, worst of 30 | 22.3 dB (ff_hot, sample 2) | 21.7 dB (ss_cold, sample 10) |
| output_offset, worst of 30 | 16.5 mV (tt, sample 5) | 14.9 mV (tt, sample 8) |
| supply_rejection, worst of 15 | 47.8 dB (ss_cold, sample 5) | 51.2 dB (ss_cold, sample 4) |
| model_agreement, 6 samples | +0.10 to +0.71 dB | -0.60 to +0.21 dB |
| model_floor_margin, 6 samples | 22.3 dB (ff_hot, sample 2) | 32.1 dB (ss_cold, sample 2) |
| erf_abs | 0.0054 (ss_cold) | 0.0054 (ss_cold) |

irr sample 2 at ff_hot, which held the least floor margin in that CI run (77.2 dB, 22.3 dB from its floor), now reads 61.1 dB, 45.5 dB from its floor, and psrr sample 5 at ss_cold now reads 54.4 dB. The least irr floor margin fell by 0.6 dB on another draw, and every other row moved away from its limit.
