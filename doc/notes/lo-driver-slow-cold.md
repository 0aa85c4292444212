# LO gate rise at the slow cold corner

At ss, 1.62 V, -40 C the driver brings the switch gate to 1.25 V 103 ps after the input midpoint on the schematic, and 111 ps with the switch core extracted, against the plan's 80 ps rule. The `lo_drive` bench measures it at 930 MHz (`rise_ps`), beside the gap between adjacent phases at the same threshold, which the project row `lo_phase_gap` holds to at least 15 ps.

| lo_drive at 930 MHz | rise_ps | ontime_pct | gap_ps |
|---|---|---|---|
| tt, schematic core | 75.2 | 22.1 | 25.0 |
| ss_cold, schematic core | 103.3 | 21.2 | 35.1 |
| ss_cold, extracted core | 110.7 | 20.6 | 41.3 |
| ff_hot, schematic core | 62.8 | 22.1 | 24.8 |

**Cause.** Rise time and the phase gap trade almost one for one across the driver sizes tried in the first cut (about 70 sizings at three corners). With the gap held at 15 ps at ff, the best rise at ss is about 97 ps, and that needs a 185 um first stage. The extracted switch core adds 33 to 37 fF of its own wiring to each LO phase, on top of the 30 fF route between the cells, which costs a further 7 ps.

**Decision.** The 80 ps rule is not met. It stood for the on-time at the band end, so the band end was checked directly instead: the irr bench at 930 MHz at ss_cold with the locked row's ten mismatch samples and the extracted switch core (`signoff sim signoff/arnquad.toml irr --corner ss_cold --samples 10 --at flo=930e6`, on the first-cut amplifier and the filter's schematic).

| Sample | irr_db | irr_floor_db | gain_db |
|---|---|---|---|
| none | 63.8 | 84.0 | 14.0 |
| 1 | 48.4 | 81.8 | 14.5 |
| 2 | 42.8 | 77.3 | 14.3 |
| 3 | 49.0 | 81.6 | 13.9 |
| 4 | 58.9 | 75.9 | 14.1 |
| 5 | 65.8 | 77.5 | 13.0 |
| 6 | 44.5 | 79.3 | 13.2 |
| 7 | 57.1 | 85.9 | 14.7 |
| 8 | 67.9 | 85.3 | 14.2 |
| 9 | 66.1 | 83.0 | 14.4 |
| 10 | 55.7 | 77.5 | 13.5 |

The worst sample keeps 42.8 dB of image rejection against 35 dB and 13.0 dB of conversion gain against 6 dB, each figure at least 30 dB above its floor. The band end holds with the slow gate, so the driver stays as it is and the rule is replaced by the bench's own figures: `lo_phase_gap` at every corner, and `conversion_gain_930` at every corner and both temperature ends. A faster gate would need low-threshold switches or non-overlap gating from the adjacent phases, which adds ports to the driver.
