# Two-tone floor of the linearity bench

The linearity bench takes its floor from the bins at +2 and +7 MHz, one beyond each third-order product. At low levels that floor is not numerical. It sits about 96 dB under each tone at tt and a few dB higher at ss_cold, and it scales with the tones, so it stays at the same distance below them at every level while the products fall 2 dB per dB.

| Two tones at -30 dBm, tt, 1 us window | +2 MHz | +3 MHz product | +6 MHz product | +7 MHz |
|---|---|---|---|---|
| As in the bench (KLU, reltol 1e-3, 0.2 us settling) | -96.3 dBc | -80.8 dBc | -81.0 dBc | -98.2 dBc |
| reltol 1e-4 | -97.8 dBc | -80.6 dBc | -80.8 dBc | -98.7 dBc |

The same records, averaged over one LO period before the projection, moved no bin by more than 0.6 dB, so the residue is not LO ripple that leaks through the window. At -28 dBm, 0.5 us of settling in place of 0.2 us lowered the bins at +1, +2 and +7 MHz by 3 to 4 dB and moved the products by 0.15 and 0.3 dB. The floor is therefore mostly a residue of the tones' start that decays slowly, by 3 to 4 dB in 0.3 us.

A product counts only 15 dB above this floor, because a coherent residue 15 dB down moves it by up to 1.7 dB and its IIP3 by up to 0.9 dB. At -30 dBm the margin was 15.3 dB at tt, and at -28 dBm it was 15.1 dB at ss_cold. The two-tone levels of `make linearity` are therefore -26, -23 and -20 dBm, with the settling kept at 0.2 us. The summary refuses any level whose products sit less than 15 dB above the floor.

The runs above were made once with `signoff sim signoff/arnquad.toml linearity --corner tt --samples 0 --at pin=-30 --at tones=2 --at window=1u` (and a copy of the deck with `reltol=1e-4`), and with `--at pin=-28 --at settle=0.5u`. The LO-period average was applied offline to the records of the -28, -24 and -20 dBm runs at tt and ss_cold. No longer settling or tighter tolerance was tried at ss_cold.
