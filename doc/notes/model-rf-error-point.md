# RF error of the model taken at the filter outputs

The model's image rejection is 4 / |eRF eLO / 2 + eMIX|^2. In its first cut eRF was read at the switch inputs (M0 to M270), so it held the filter, the followers and their coupling capacitors. The eMIX transients drive an ideal four-phase set into the follower gates, which is needed so that each amplifier sees the mixer's translated source impedance, and so they hold the followers and coupling capacitors as well.

**Cause.** The followers' own sequence error, and its product with the LO's, was counted twice: once in eRF eLO / 2 and once inside eMIX. With mismatch the followers dominate the RF error, because each one's gain into the switch and amplifier load moves with its threshold. At tt, sample 1, eRF read -4.37% + 0.14 deg at the switch inputs and only 0.05% - 0.28 deg at the filter outputs. The model's complex leak missed the transistors' by 6.3e-4 in its imaginary part, which is the size of the followers' product term (-7.5e-4j). The magnitudes happened to agree within 0.02 dB, so only the complex printout showed the miss.

**Fix.** eRF is now read at the filter outputs (R0 to R270) from the same .ac with the LO held. The error at the switch inputs is still printed beside it. A behavioural double-quadrature mixer in `tests/test_model.py` confirms the frame of the three errors (the image's RF conjugated, eMIX referred to the phase of the LO's right sequence) to within 0.1 dB.

| Corner | Sample | Model | Transistors | Difference | Whole-circuit floor |
|---|---|---|---|---|---|
| tt | 1 | 52.36 dB | 52.07 dB | +0.29 dB | 96.0 dB |
| tt | 2 | 61.28 dB | 61.32 dB | -0.04 dB | 97.4 dB |
| ss_cold | 1 | 53.10 dB | 52.80 dB | +0.30 dB | 87.7 dB |
| ss_cold | 2 | 60.91 dB | 60.72 dB | +0.19 dB | 88.4 dB |
| ff_hot | 1 | 52.29 dB | 52.03 dB | +0.26 dB | 103.3 dB |
| ff_hot | 2 | 62.71 dB | 62.75 dB | -0.04 dB | 105.3 dB |

These come from `signoff sim signoff/arnquad.toml model --corner CORNER --samples 2` at each corner, with the filter and the switch core extracted.
