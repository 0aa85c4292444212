# Model floor within 15 dB of a good mismatch sample

With the new amplifier first stage, the CI run at commit ed13a6a failed the project row `model_floor_margin` at ff_hot, sample 2: 15.3 dB against 20 dB. The model and the whole circuit agreed on that sample within 0.08 dB (77.31 and 77.23 dB), but the floor of the model's two eMIX transients sat at 92.6 dB, and ss_cold, sample 2 was at 18.8 dB too.

**Cause.** The new first stage takes the direct error of some samples much lower than before (77 dB, where the old stage's best CI sample was 62.7 dB), while the eMIX transients' floor stayed near 90 dB. That floor is set by the projection over a single IF period (0.25 us), not by the solver or by the settling.

**Fix.** The eMIX window holds two IF periods (0.5 us). The model bench at ff_hot with both samples and `whole = 0`, on copies of the tree, gave:

| eMIX deck | Floor, sample 1 | Floor, sample 2 | Floor, no mismatch | Least margin | Block CPU a sample |
|---|---|---|---|---|---|
| As before (reltol 1e-3, 0.12 us settling, 0.25 us window) | 90.0 dB | 92.6 dB | 91.4 dB | 15.3 dB | 62 s |
| reltol 1e-4 | 90.4 dB | 93.1 dB | 92.8 dB | 15.7 dB | 90 s |
| 0.24 us of settling | 91.5 dB | 93.7 dB | 94.1 dB | 16.5 dB | 63 s |
| 0.5 us window (kept) | 104.0 dB | 102.1 dB | 101.7 dB | 24.3 dB | 78 s |

The model's figure moved by at most 0.9 dB between the four decks (74.0 against 74.9 dB without mismatch, 77.7 against 77.3 dB on sample 2).
