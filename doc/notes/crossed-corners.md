# Crossed corners

The locked corners pair slow transistors with a low supply, cold and high RC, and fast transistors with a high supply, hot and low RC. The crossings below take the other pairings that the specification's ranges allow: slow transistors hot at low supply and cold at high supply, fast transistors at low supply at both temperature ends, skewed NMOS and PMOS at both ends, and the passives against the transistors. Each block's shortest bench ran once at each crossing, outside CI, with `make crossed`: the amplifiers' loops (`stability`), the bias and the power-up (`startup`), the LO drivers (`lo_drive`, at 930 MHz), the whole chain's gain and bandwidth (`conversion`, LO at 433.92 MHz), the filter's own row (`rejection`) and the switch core's own row (`ron`). The filter and the switch core are the extracted layouts, every other cell its schematic. The crossed corners are in `signoff/crossed/corners.toml`, and the configurations that run them include the main ones unchanged, so every row keeps its locked limit.

## Result

The table below is from the amplifier with the low-Vt keepers beside its 42/1 lifts (design note "Operating point found only by the transient fallback at -40 C"), at commit bc14265, with the conversion bench at a truncation tolerance of 14 (design note "Cheaper whole-circuit transients").

Every row holds at every crossing. The least margins are the power-up at ff, 1.98 V, 85 C with high RC (8.62 us against 10), the phase margin at ff, 1.62 V, 85 C (64.2 degrees against 55) and the IF bandwidth at ff with high RC at 85 C (10.7 MHz against 8). The lowest gain is 10.3 dB, at ff, 1.62 V, 85 C. The only figure that misses is the plan's 80 ps rule for the LO gate rise, at six crossings (at most 111.1 ps, at ss, 1.62 V, -40 C with low RC). That rule stood for the on-time at the band end, and the slowest gate of all, ss_cold with the extracted core at 110.7 ps, was checked with the irr bench at 930 MHz with ten mismatch samples, on the old first stage: the worst sample kept 42.8 dB of image rejection and 13.0 dB of gain (design note "LO gate rise at the slow cold corner").

No run of this table needed the transient operating point: none of the run logs under `build/crossed` holds "Transient op started". On the first stage without the keepers, seven crossed runs at -40 C needed it.

The power-up now takes 3.3 to 8.6 us, where the old first stage settled within about 1 us at every crossing, because the outputs follow VCM's 40 pF of decoupling up (design note "RF-side noise"). It is longest where VCM is slowest, at ff, 1.98 V, 85 C with high RC (about 1.9 us of time constant), and there it also depends on how close the outputs sit to VCM. A first run with the keepers and the lifts at 46/1, whose outputs sat up to 7 mV below VCM, gave 10.4 us at that crossing, against 9.26 us without the keepers, so the lifts became 42/1 before this run.

The table is written by `tools/crossed.py`. A row's figure is the one its locked or project row judges; a plan rule is a figure that only the architecture's rules bound.

<!-- crossed table: written by tools/crossed.py -->

Written by `python3 tools/crossed.py signoff/crossed/corners.toml -j 2 --run signoff/crossed/arnquad_crossed.toml conversion flo=433.92e6 --run signoff/crossed/arnquad_crossed.toml stability,startup,lo_drive --run signoff/crossed/ppf_crossed.toml rejection --run signoff/crossed/mixer_core_crossed.toml ron`.

| Crossing | Bench | Figure | Value | Limit | Result |
|---|---|---|---|---|---|
| ss_hot_lowv (ss, 1.62 V, 85 C, RC high) | conversion | gain_db (conversion_gain) | 13.16 dB | at least 6 | met |
| ss_hot_lowv (ss, 1.62 V, 85 C, RC high) | conversion | bw_mhz (if_bandwidth) | 12.13 MHz | at least 8 | met |
| ss_hot_lowv (ss, 1.62 V, 85 C, RC high) | stability | pm_deg (phase_margin) | 81.4 deg | at least 55 | met |
| ss_hot_lowv (ss, 1.62 V, 85 C, RC high) | startup | settle_us (power_up) | 6.355 us | at most 10 | met |
| ss_hot_lowv (ss, 1.62 V, 85 C, RC high) | lo_drive | gap_ps (lo_phase_gap) | 42.01 ps | at least 15 | met |
| ss_hot_lowv (ss, 1.62 V, 85 C, RC high) | stability | tail_margin_mv (plan rule) | 424.6 | at least 100 | met |
| ss_hot_lowv (ss, 1.62 V, 85 C, RC high) | lo_drive | rise_ps (plan rule) | 105.3 | at most 80 | missed |
| ss_hot_lowv (ss, 1.62 V, 85 C, RC high) | rejection | rejection_db (ppf_rejection) | 46.52 dB | at least 40 | met |
| ss_hot_lowv (ss, 1.62 V, 85 C, RC high) | ron | path_spread_pct (iq_spread) | 0.02877 % | at most 0.25 | met |
| ss_cold_highv (ss, 1.98 V, -40 C, RC high) | conversion | gain_db (conversion_gain) | 16.38 dB | at least 6 | met |
| ss_cold_highv (ss, 1.98 V, -40 C, RC high) | conversion | bw_mhz (if_bandwidth) | 12.82 MHz | at least 8 | met |
| ss_cold_highv (ss, 1.98 V, -40 C, RC high) | stability | pm_deg (phase_margin) | 95.42 deg | at least 55 | met |
| ss_cold_highv (ss, 1.98 V, -40 C, RC high) | startup | settle_us (power_up) | 6.163 us | at most 10 | met |
| ss_cold_highv (ss, 1.98 V, -40 C, RC high) | lo_drive | gap_ps (lo_phase_gap) | 22.78 ps | at least 15 | met |
| ss_cold_highv (ss, 1.98 V, -40 C, RC high) | stability | tail_margin_mv (plan rule) | 495.2 | at least 100 | met |
| ss_cold_highv (ss, 1.98 V, -40 C, RC high) | lo_drive | rise_ps (plan rule) | 75.41 | at most 80 | met |
| ss_cold_highv (ss, 1.98 V, -40 C, RC high) | rejection | rejection_db (ppf_rejection) | 46.85 dB | at least 40 | met |
| ss_cold_highv (ss, 1.98 V, -40 C, RC high) | ron | path_spread_pct (iq_spread) | 0.05475 % | at most 0.25 | met |
| ff_hot_lowv (ff, 1.62 V, 85 C, RC low) | conversion | gain_db (conversion_gain) | 10.32 dB | at least 6 | met |
| ff_hot_lowv (ff, 1.62 V, 85 C, RC low) | conversion | bw_mhz (if_bandwidth) | 19.26 MHz | at least 8 | met |
| ff_hot_lowv (ff, 1.62 V, 85 C, RC low) | stability | pm_deg (phase_margin) | 64.24 deg | at least 55 | met |
| ff_hot_lowv (ff, 1.62 V, 85 C, RC low) | startup | settle_us (power_up) | 3.785 us | at most 10 | met |
| ff_hot_lowv (ff, 1.62 V, 85 C, RC low) | lo_drive | gap_ps (lo_phase_gap) | 35.6 ps | at least 15 | met |
| ff_hot_lowv (ff, 1.62 V, 85 C, RC low) | stability | tail_margin_mv (plan rule) | 577.4 | at least 100 | met |
| ff_hot_lowv (ff, 1.62 V, 85 C, RC low) | lo_drive | rise_ps (plan rule) | 84.94 | at most 80 | missed |
| ff_hot_lowv (ff, 1.62 V, 85 C, RC low) | rejection | rejection_db (ppf_rejection) | 46.94 dB | at least 40 | met |
| ff_hot_lowv (ff, 1.62 V, 85 C, RC low) | ron | path_spread_pct (iq_spread) | 0.03147 % | at most 0.25 | met |
| ff_cold_lowv (ff, 1.62 V, -40 C, RC low) | conversion | gain_db (conversion_gain) | 13.09 dB | at least 6 | met |
| ff_cold_lowv (ff, 1.62 V, -40 C, RC low) | conversion | bw_mhz (if_bandwidth) | 22.04 MHz | at least 8 | met |
| ff_cold_lowv (ff, 1.62 V, -40 C, RC low) | stability | pm_deg (phase_margin) | 75.87 deg | at least 55 | met |
| ff_cold_lowv (ff, 1.62 V, -40 C, RC low) | startup | settle_us (power_up) | 3.585 us | at most 10 | met |
| ff_cold_lowv (ff, 1.62 V, -40 C, RC low) | lo_drive | gap_ps (lo_phase_gap) | 27.78 ps | at least 15 | met |
| ff_cold_lowv (ff, 1.62 V, -40 C, RC low) | stability | tail_margin_mv (plan rule) | 426.2 | at least 100 | met |
| ff_cold_lowv (ff, 1.62 V, -40 C, RC low) | lo_drive | rise_ps (plan rule) | 80.03 | at most 80 | missed |
| ff_cold_lowv (ff, 1.62 V, -40 C, RC low) | rejection | rejection_db (ppf_rejection) | 47.14 dB | at least 40 | met |
| ff_cold_lowv (ff, 1.62 V, -40 C, RC low) | ron | path_spread_pct (iq_spread) | 0.04551 % | at most 0.25 | met |
| sf_cold_lowv (sf, 1.62 V, -40 C, RC typical) | conversion | gain_db (conversion_gain) | 14.53 dB | at least 6 | met |
| sf_cold_lowv (sf, 1.62 V, -40 C, RC typical) | conversion | bw_mhz (if_bandwidth) | 16.75 MHz | at least 8 | met |
| sf_cold_lowv (sf, 1.62 V, -40 C, RC typical) | stability | pm_deg (phase_margin) | 85.52 deg | at least 55 | met |
| sf_cold_lowv (sf, 1.62 V, -40 C, RC typical) | startup | settle_us (power_up) | 5.12 us | at most 10 | met |
| sf_cold_lowv (sf, 1.62 V, -40 C, RC typical) | lo_drive | gap_ps (lo_phase_gap) | 31.27 ps | at least 15 | met |
| sf_cold_lowv (sf, 1.62 V, -40 C, RC typical) | stability | tail_margin_mv (plan rule) | 231.6 | at least 100 | met |
| sf_cold_lowv (sf, 1.62 V, -40 C, RC typical) | lo_drive | rise_ps (plan rule) | 97.27 | at most 80 | missed |
| sf_cold_lowv (sf, 1.62 V, -40 C, RC typical) | rejection | rejection_db (ppf_rejection) | 46.93 dB | at least 40 | met |
| sf_cold_lowv (sf, 1.62 V, -40 C, RC typical) | ron | path_spread_pct (iq_spread) | 0.04532 % | at most 0.25 | met |
| fs_cold_lowv (fs, 1.62 V, -40 C, RC typical) | conversion | gain_db (conversion_gain) | 13.76 dB | at least 6 | met |
| fs_cold_lowv (fs, 1.62 V, -40 C, RC typical) | conversion | bw_mhz (if_bandwidth) | 16.2 MHz | at least 8 | met |
| fs_cold_lowv (fs, 1.62 V, -40 C, RC typical) | stability | pm_deg (phase_margin) | 83.55 deg | at least 55 | met |
| fs_cold_lowv (fs, 1.62 V, -40 C, RC typical) | startup | settle_us (power_up) | 4.075 us | at most 10 | met |
| fs_cold_lowv (fs, 1.62 V, -40 C, RC typical) | lo_drive | gap_ps (lo_phase_gap) | 36.79 ps | at least 15 | met |
| fs_cold_lowv (fs, 1.62 V, -40 C, RC typical) | stability | tail_margin_mv (plan rule) | 466.9 | at least 100 | met |
| fs_cold_lowv (fs, 1.62 V, -40 C, RC typical) | lo_drive | rise_ps (plan rule) | 94.22 | at most 80 | missed |
| fs_cold_lowv (fs, 1.62 V, -40 C, RC typical) | rejection | rejection_db (ppf_rejection) | 46.93 dB | at least 40 | met |
| fs_cold_lowv (fs, 1.62 V, -40 C, RC typical) | ron | path_spread_pct (iq_spread) | 0.0386 % | at most 0.25 | met |
| sf_hot_highv (sf, 1.98 V, 85 C, RC typical) | conversion | gain_db (conversion_gain) | 14.33 dB | at least 6 | met |
| sf_hot_highv (sf, 1.98 V, 85 C, RC typical) | conversion | bw_mhz (if_bandwidth) | 14.84 MHz | at least 8 | met |
| sf_hot_highv (sf, 1.98 V, 85 C, RC typical) | stability | pm_deg (phase_margin) | 77.59 deg | at least 55 | met |
| sf_hot_highv (sf, 1.98 V, 85 C, RC typical) | startup | settle_us (power_up) | 5.889 us | at most 10 | met |
| sf_hot_highv (sf, 1.98 V, 85 C, RC typical) | lo_drive | gap_ps (lo_phase_gap) | 22.43 ps | at least 15 | met |
| sf_hot_highv (sf, 1.98 V, 85 C, RC typical) | stability | tail_margin_mv (plan rule) | 609.6 | at least 100 | met |
| sf_hot_highv (sf, 1.98 V, 85 C, RC typical) | lo_drive | rise_ps (plan rule) | 70.22 | at most 80 | met |
| sf_hot_highv (sf, 1.98 V, 85 C, RC typical) | rejection | rejection_db (ppf_rejection) | 46.57 dB | at least 40 | met |
| sf_hot_highv (sf, 1.98 V, 85 C, RC typical) | ron | path_spread_pct (iq_spread) | 0.04816 % | at most 0.25 | met |
| fs_hot_highv (fs, 1.98 V, 85 C, RC typical) | conversion | gain_db (conversion_gain) | 13.49 dB | at least 6 | met |
| fs_hot_highv (fs, 1.98 V, 85 C, RC typical) | conversion | bw_mhz (if_bandwidth) | 14 MHz | at least 8 | met |
| fs_hot_highv (fs, 1.98 V, 85 C, RC typical) | stability | pm_deg (phase_margin) | 75.45 deg | at least 55 | met |
| fs_hot_highv (fs, 1.98 V, 85 C, RC typical) | startup | settle_us (power_up) | 4.668 us | at most 10 | met |
| fs_hot_highv (fs, 1.98 V, 85 C, RC typical) | lo_drive | gap_ps (lo_phase_gap) | 28.68 ps | at least 15 | met |
| fs_hot_highv (fs, 1.98 V, 85 C, RC typical) | stability | tail_margin_mv (plan rule) | 847.8 | at least 100 | met |
| fs_hot_highv (fs, 1.98 V, 85 C, RC typical) | lo_drive | rise_ps (plan rule) | 72.5 | at most 80 | met |
| fs_hot_highv (fs, 1.98 V, 85 C, RC typical) | rejection | rejection_db (ppf_rejection) | 46.57 dB | at least 40 | met |
| fs_hot_highv (fs, 1.98 V, 85 C, RC typical) | ron | path_spread_pct (iq_spread) | 0.04447 % | at most 0.25 | met |
| tt_rc_high (tt, 1.8 V, 27 C, RC high) | conversion | gain_db (conversion_gain) | 15.45 dB | at least 6 | met |
| tt_rc_high (tt, 1.8 V, 27 C, RC high) | conversion | bw_mhz (if_bandwidth) | 11.87 MHz | at least 8 | met |
| tt_rc_high (tt, 1.8 V, 27 C, RC high) | stability | pm_deg (phase_margin) | 88.3 deg | at least 55 | met |
| tt_rc_high (tt, 1.8 V, 27 C, RC high) | startup | settle_us (power_up) | 6.475 us | at most 10 | met |
| tt_rc_high (tt, 1.8 V, 27 C, RC high) | lo_drive | gap_ps (lo_phase_gap) | 27.56 ps | at least 15 | met |
| tt_rc_high (tt, 1.8 V, 27 C, RC high) | stability | tail_margin_mv (plan rule) | 546.6 | at least 100 | met |
| tt_rc_high (tt, 1.8 V, 27 C, RC high) | lo_drive | rise_ps (plan rule) | 79.15 | at most 80 | met |
| tt_rc_high (tt, 1.8 V, 27 C, RC high) | rejection | rejection_db (ppf_rejection) | 46.69 dB | at least 40 | met |
| tt_rc_high (tt, 1.8 V, 27 C, RC high) | ron | path_spread_pct (iq_spread) | 0.04512 % | at most 0.25 | met |
| tt_rc_low (tt, 1.8 V, 27 C, RC low) | conversion | gain_db (conversion_gain) | 12.63 dB | at least 6 | met |
| tt_rc_low (tt, 1.8 V, 27 C, RC low) | conversion | bw_mhz (if_bandwidth) | 21.46 MHz | at least 8 | met |
| tt_rc_low (tt, 1.8 V, 27 C, RC low) | stability | pm_deg (phase_margin) | 71.65 deg | at least 55 | met |
| tt_rc_low (tt, 1.8 V, 27 C, RC low) | startup | settle_us (power_up) | 3.619 us | at most 10 | met |
| tt_rc_low (tt, 1.8 V, 27 C, RC low) | lo_drive | gap_ps (lo_phase_gap) | 27.56 ps | at least 15 | met |
| tt_rc_low (tt, 1.8 V, 27 C, RC low) | stability | tail_margin_mv (plan rule) | 539 | at least 100 | met |
| tt_rc_low (tt, 1.8 V, 27 C, RC low) | lo_drive | rise_ps (plan rule) | 79.15 | at most 80 | met |
| tt_rc_low (tt, 1.8 V, 27 C, RC low) | rejection | rejection_db (ppf_rejection) | 47.04 dB | at least 40 | met |
| tt_rc_low (tt, 1.8 V, 27 C, RC low) | ron | path_spread_pct (iq_spread) | 0.04512 % | at most 0.25 | met |
| ss_rc_low (ss, 1.62 V, -40 C, RC low) | conversion | gain_db (conversion_gain) | 11.69 dB | at least 6 | met |
| ss_rc_low (ss, 1.62 V, -40 C, RC low) | conversion | bw_mhz (if_bandwidth) | 23.92 MHz | at least 8 | met |
| ss_rc_low (ss, 1.62 V, -40 C, RC low) | stability | pm_deg (phase_margin) | 75.1 deg | at least 55 | met |
| ss_rc_low (ss, 1.62 V, -40 C, RC low) | startup | settle_us (power_up) | 3.274 us | at most 10 | met |
| ss_rc_low (ss, 1.62 V, -40 C, RC low) | lo_drive | gap_ps (lo_phase_gap) | 41.89 ps | at least 15 | met |
| ss_rc_low (ss, 1.62 V, -40 C, RC low) | stability | tail_margin_mv (plan rule) | 264.7 | at least 100 | met |
| ss_rc_low (ss, 1.62 V, -40 C, RC low) | lo_drive | rise_ps (plan rule) | 111.1 | at most 80 | missed |
| ss_rc_low (ss, 1.62 V, -40 C, RC low) | rejection | rejection_db (ppf_rejection) | 47.14 dB | at least 40 | met |
| ss_rc_low (ss, 1.62 V, -40 C, RC low) | ron | path_spread_pct (iq_spread) | 0.03475 % | at most 0.25 | met |
| ff_rc_high (ff, 1.98 V, 85 C, RC high) | conversion | gain_db (conversion_gain) | 15.25 dB | at least 6 | met |
| ff_rc_high (ff, 1.98 V, 85 C, RC high) | conversion | bw_mhz (if_bandwidth) | 10.73 MHz | at least 8 | met |
| ff_rc_high (ff, 1.98 V, 85 C, RC high) | stability | pm_deg (phase_margin) | 80.66 deg | at least 55 | met |
| ff_rc_high (ff, 1.98 V, 85 C, RC high) | startup | settle_us (power_up) | 8.615 us | at most 10 | met |
| ff_rc_high (ff, 1.98 V, 85 C, RC high) | lo_drive | gap_ps (lo_phase_gap) | 25.88 ps | at least 15 | met |
| ff_rc_high (ff, 1.98 V, 85 C, RC high) | stability | tail_margin_mv (plan rule) | 821.9 | at least 100 | met |
| ff_rc_high (ff, 1.98 V, 85 C, RC high) | lo_drive | rise_ps (plan rule) | 65.5 | at most 80 | met |
| ff_rc_high (ff, 1.98 V, 85 C, RC high) | rejection | rejection_db (ppf_rejection) | 46.52 dB | at least 40 | met |
| ff_rc_high (ff, 1.98 V, 85 C, RC high) | ron | path_spread_pct (iq_spread) | 0.04471 % | at most 0.25 | met |

<!-- end of crossed table -->
