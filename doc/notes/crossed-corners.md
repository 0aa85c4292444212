# Crossed corners

The locked corners pair slow transistors with a low supply, cold and high RC, and fast transistors with a high supply, hot and low RC. The crossings below take the other pairings that the specification's ranges allow: slow transistors hot at low supply and cold at high supply, fast transistors at low supply at both temperature ends, skewed NMOS and PMOS at both ends, and the passives against the transistors. Each block's shortest bench ran once at each crossing, outside CI, with `make crossed`: the amplifiers' loops (`stability`), the bias and the power-up (`startup`), the LO drivers (`lo_drive`, at 930 MHz), the whole chain's gain and bandwidth (`conversion`, LO at 433.92 MHz), the filter's own row (`rejection`) and the switch core's own row (`ron`). The filter and the switch core are the extracted layouts, every other cell its schematic. The crossed corners are in `signoff/crossed/corners.toml`, and the configurations that run them include the main ones unchanged, so every row keeps its locked limit.

## Result

Every row holds at every crossing. The least margins are the phase margin at ff, 1.62 V, 85 C (60.5 degrees against 55) and the IF bandwidth at ff with high RC at 85 C (10.2 MHz against 8). The only figure that misses is the plan's 80 ps rule for the LO gate rise, at six crossings (at most 110.7 ps, at ss, 1.62 V, -40 C with low RC). That rule stood for the on-time at the band end, and the slowest gate of all, ss_cold with the extracted core at 110.7 ps, was checked with the irr bench at 930 MHz with ten mismatch samples: the worst sample keeps 42.8 dB of image rejection and 13.0 dB of gain (design note "LO gate rise at the slow cold corner"). Nothing failed, so no block was changed and no row was added for a crossing.

The table is written by `tools/crossed.py`. A row's figure is the one its locked or project row judges; a plan rule is a figure that only the architecture's rules bound.

<!-- crossed table: written by tools/crossed.py -->

Written by `python3 tools/crossed.py signoff/crossed/corners.toml -j 4 --run signoff/crossed/arnquad_crossed.toml conversion flo=433.92e6 --run signoff/crossed/arnquad_crossed.toml stability,startup,lo_drive --run signoff/crossed/ppf_crossed.toml rejection --run signoff/crossed/mixer_core_crossed.toml ron`.

| Crossing | Bench | Figure | Value | Limit | Result |
|---|---|---|---|---|---|
| ss_hot_lowv (ss, 1.62 V, 85 C, RC high) | conversion | gain_db (conversion_gain) | 13.53 dB | at least 6 | met |
| ss_hot_lowv (ss, 1.62 V, 85 C, RC high) | conversion | bw_mhz (if_bandwidth) | 11.28 MHz | at least 8 | met |
| ss_hot_lowv (ss, 1.62 V, 85 C, RC high) | stability | pm_deg (phase_margin) | 73.85 deg | at least 55 | met |
| ss_hot_lowv (ss, 1.62 V, 85 C, RC high) | startup | settle_us (power_up) | 0.8847 us | at most 10 | met |
| ss_hot_lowv (ss, 1.62 V, 85 C, RC high) | lo_drive | gap_ps (lo_phase_gap) | 48.08 ps | at least 15 | met |
| ss_hot_lowv (ss, 1.62 V, 85 C, RC high) | stability | tail_margin_mv (plan rule) | 456.3 | at least 100 | met |
| ss_hot_lowv (ss, 1.62 V, 85 C, RC high) | lo_drive | rise_ps (plan rule) | 109.6 | at most 80 | missed |
| ss_hot_lowv (ss, 1.62 V, 85 C, RC high) | rejection | rejection_db (ppf_rejection) | 46.52 dB | at least 40 | met |
| ss_hot_lowv (ss, 1.62 V, 85 C, RC high) | ron | path_spread_pct (iq_spread) | 0.02877 % | at most 0.25 | met |
| ss_cold_highv (ss, 1.98 V, -40 C, RC high) | conversion | gain_db (conversion_gain) | 16.66 dB | at least 6 | met |
| ss_cold_highv (ss, 1.98 V, -40 C, RC high) | conversion | bw_mhz (if_bandwidth) | 11.69 MHz | at least 8 | met |
| ss_cold_highv (ss, 1.98 V, -40 C, RC high) | stability | pm_deg (phase_margin) | 77.94 deg | at least 55 | met |
| ss_cold_highv (ss, 1.98 V, -40 C, RC high) | startup | settle_us (power_up) | 0.701 us | at most 10 | met |
| ss_cold_highv (ss, 1.98 V, -40 C, RC high) | lo_drive | gap_ps (lo_phase_gap) | 19.06 ps | at least 15 | met |
| ss_cold_highv (ss, 1.98 V, -40 C, RC high) | stability | tail_margin_mv (plan rule) | 559.3 | at least 100 | met |
| ss_cold_highv (ss, 1.98 V, -40 C, RC high) | lo_drive | rise_ps (plan rule) | 72.95 | at most 80 | met |
| ss_cold_highv (ss, 1.98 V, -40 C, RC high) | rejection | rejection_db (ppf_rejection) | 46.85 dB | at least 40 | met |
| ss_cold_highv (ss, 1.98 V, -40 C, RC high) | ron | path_spread_pct (iq_spread) | 0.05475 % | at most 0.25 | met |
| ff_hot_lowv (ff, 1.62 V, 85 C, RC low) | conversion | gain_db (conversion_gain) | 11.55 dB | at least 6 | met |
| ff_hot_lowv (ff, 1.62 V, 85 C, RC low) | conversion | bw_mhz (if_bandwidth) | 19.33 MHz | at least 8 | met |
| ff_hot_lowv (ff, 1.62 V, 85 C, RC low) | stability | pm_deg (phase_margin) | 60.46 deg | at least 55 | met |
| ff_hot_lowv (ff, 1.62 V, 85 C, RC low) | startup | settle_us (power_up) | 1.004 us | at most 10 | met |
| ff_hot_lowv (ff, 1.62 V, 85 C, RC low) | lo_drive | gap_ps (lo_phase_gap) | 42.9 ps | at least 15 | met |
| ff_hot_lowv (ff, 1.62 V, 85 C, RC low) | stability | tail_margin_mv (plan rule) | 634.1 | at least 100 | met |
| ff_hot_lowv (ff, 1.62 V, 85 C, RC low) | lo_drive | rise_ps (plan rule) | 90 | at most 80 | missed |
| ff_hot_lowv (ff, 1.62 V, 85 C, RC low) | rejection | rejection_db (ppf_rejection) | 46.94 dB | at least 40 | met |
| ff_hot_lowv (ff, 1.62 V, 85 C, RC low) | ron | path_spread_pct (iq_spread) | 0.03147 % | at most 0.25 | met |
| ff_cold_lowv (ff, 1.62 V, -40 C, RC low) | conversion | gain_db (conversion_gain) | 13.43 dB | at least 6 | met |
| ff_cold_lowv (ff, 1.62 V, -40 C, RC low) | conversion | bw_mhz (if_bandwidth) | 20.6 MHz | at least 8 | met |
| ff_cold_lowv (ff, 1.62 V, -40 C, RC low) | stability | pm_deg (phase_margin) | 65.8 deg | at least 55 | met |
| ff_cold_lowv (ff, 1.62 V, -40 C, RC low) | startup | settle_us (power_up) | 0.7939 us | at most 10 | met |
| ff_cold_lowv (ff, 1.62 V, -40 C, RC low) | lo_drive | gap_ps (lo_phase_gap) | 30.03 ps | at least 15 | met |
| ff_cold_lowv (ff, 1.62 V, -40 C, RC low) | stability | tail_margin_mv (plan rule) | 473.5 | at least 100 | met |
| ff_cold_lowv (ff, 1.62 V, -40 C, RC low) | lo_drive | rise_ps (plan rule) | 81.67 | at most 80 | missed |
| ff_cold_lowv (ff, 1.62 V, -40 C, RC low) | rejection | rejection_db (ppf_rejection) | 47.14 dB | at least 40 | met |
| ff_cold_lowv (ff, 1.62 V, -40 C, RC low) | ron | path_spread_pct (iq_spread) | 0.04551 % | at most 0.25 | met |
| sf_cold_lowv (sf, 1.62 V, -40 C, RC typical) | conversion | gain_db (conversion_gain) | 14.78 dB | at least 6 | met |
| sf_cold_lowv (sf, 1.62 V, -40 C, RC typical) | conversion | bw_mhz (if_bandwidth) | 15.23 MHz | at least 8 | met |
| sf_cold_lowv (sf, 1.62 V, -40 C, RC typical) | stability | pm_deg (phase_margin) | 71.58 deg | at least 55 | met |
| sf_cold_lowv (sf, 1.62 V, -40 C, RC typical) | startup | settle_us (power_up) | 1.008 us | at most 10 | met |
| sf_cold_lowv (sf, 1.62 V, -40 C, RC typical) | lo_drive | gap_ps (lo_phase_gap) | 34.83 ps | at least 15 | met |
| sf_cold_lowv (sf, 1.62 V, -40 C, RC typical) | stability | tail_margin_mv (plan rule) | 266.4 | at least 100 | met |
| sf_cold_lowv (sf, 1.62 V, -40 C, RC typical) | lo_drive | rise_ps (plan rule) | 99.96 | at most 80 | missed |
| sf_cold_lowv (sf, 1.62 V, -40 C, RC typical) | rejection | rejection_db (ppf_rejection) | 46.93 dB | at least 40 | met |
| sf_cold_lowv (sf, 1.62 V, -40 C, RC typical) | ron | path_spread_pct (iq_spread) | 0.04532 % | at most 0.25 | met |
| fs_cold_lowv (fs, 1.62 V, -40 C, RC typical) | conversion | gain_db (conversion_gain) | 14.43 dB | at least 6 | met |
| fs_cold_lowv (fs, 1.62 V, -40 C, RC typical) | conversion | bw_mhz (if_bandwidth) | 15.09 MHz | at least 8 | met |
| fs_cold_lowv (fs, 1.62 V, -40 C, RC typical) | stability | pm_deg (phase_margin) | 71.59 deg | at least 55 | met |
| fs_cold_lowv (fs, 1.62 V, -40 C, RC typical) | startup | settle_us (power_up) | 0.8926 us | at most 10 | met |
| fs_cold_lowv (fs, 1.62 V, -40 C, RC typical) | lo_drive | gap_ps (lo_phase_gap) | 35.4 ps | at least 15 | met |
| fs_cold_lowv (fs, 1.62 V, -40 C, RC typical) | stability | tail_margin_mv (plan rule) | 521.2 | at least 100 | met |
| fs_cold_lowv (fs, 1.62 V, -40 C, RC typical) | lo_drive | rise_ps (plan rule) | 93.18 | at most 80 | missed |
| fs_cold_lowv (fs, 1.62 V, -40 C, RC typical) | rejection | rejection_db (ppf_rejection) | 46.93 dB | at least 40 | met |
| fs_cold_lowv (fs, 1.62 V, -40 C, RC typical) | ron | path_spread_pct (iq_spread) | 0.0386 % | at most 0.25 | met |
| sf_hot_highv (sf, 1.98 V, 85 C, RC typical) | conversion | gain_db (conversion_gain) | 14.51 dB | at least 6 | met |
| sf_hot_highv (sf, 1.98 V, 85 C, RC typical) | conversion | bw_mhz (if_bandwidth) | 13.78 MHz | at least 8 | met |
| sf_hot_highv (sf, 1.98 V, 85 C, RC typical) | stability | pm_deg (phase_margin) | 70.35 deg | at least 55 | met |
| sf_hot_highv (sf, 1.98 V, 85 C, RC typical) | startup | settle_us (power_up) | 0.6371 us | at most 10 | met |
| sf_hot_highv (sf, 1.98 V, 85 C, RC typical) | lo_drive | gap_ps (lo_phase_gap) | 23.86 ps | at least 15 | met |
| sf_hot_highv (sf, 1.98 V, 85 C, RC typical) | stability | tail_margin_mv (plan rule) | 666.4 | at least 100 | met |
| sf_hot_highv (sf, 1.98 V, 85 C, RC typical) | lo_drive | rise_ps (plan rule) | 71.15 | at most 80 | met |
| sf_hot_highv (sf, 1.98 V, 85 C, RC typical) | rejection | rejection_db (ppf_rejection) | 46.57 dB | at least 40 | met |
| sf_hot_highv (sf, 1.98 V, 85 C, RC typical) | ron | path_spread_pct (iq_spread) | 0.04816 % | at most 0.25 | met |
| fs_hot_highv (fs, 1.98 V, 85 C, RC typical) | conversion | gain_db (conversion_gain) | 14.39 dB | at least 6 | met |
| fs_hot_highv (fs, 1.98 V, 85 C, RC typical) | conversion | bw_mhz (if_bandwidth) | 13.49 MHz | at least 8 | met |
| fs_hot_highv (fs, 1.98 V, 85 C, RC typical) | stability | pm_deg (phase_margin) | 68.74 deg | at least 55 | met |
| fs_hot_highv (fs, 1.98 V, 85 C, RC typical) | startup | settle_us (power_up) | 0.9469 us | at most 10 | met |
| fs_hot_highv (fs, 1.98 V, 85 C, RC typical) | lo_drive | gap_ps (lo_phase_gap) | 27.65 ps | at least 15 | met |
| fs_hot_highv (fs, 1.98 V, 85 C, RC typical) | stability | tail_margin_mv (plan rule) | 927.7 | at least 100 | met |
| fs_hot_highv (fs, 1.98 V, 85 C, RC typical) | lo_drive | rise_ps (plan rule) | 71.84 | at most 80 | met |
| fs_hot_highv (fs, 1.98 V, 85 C, RC typical) | rejection | rejection_db (ppf_rejection) | 46.57 dB | at least 40 | met |
| fs_hot_highv (fs, 1.98 V, 85 C, RC typical) | ron | path_spread_pct (iq_spread) | 0.04447 % | at most 0.25 | met |
| tt_rc_high (tt, 1.8 V, 27 C, RC high) | conversion | gain_db (conversion_gain) | 15.72 dB | at least 6 | met |
| tt_rc_high (tt, 1.8 V, 27 C, RC high) | conversion | bw_mhz (if_bandwidth) | 10.86 MHz | at least 8 | met |
| tt_rc_high (tt, 1.8 V, 27 C, RC high) | stability | pm_deg (phase_margin) | 75.67 deg | at least 55 | met |
| tt_rc_high (tt, 1.8 V, 27 C, RC high) | startup | settle_us (power_up) | 0.6835 us | at most 10 | met |
| tt_rc_high (tt, 1.8 V, 27 C, RC high) | lo_drive | gap_ps (lo_phase_gap) | 28.16 ps | at least 15 | met |
| tt_rc_high (tt, 1.8 V, 27 C, RC high) | stability | tail_margin_mv (plan rule) | 595.2 | at least 100 | met |
| tt_rc_high (tt, 1.8 V, 27 C, RC high) | lo_drive | rise_ps (plan rule) | 79.54 | at most 80 | met |
| tt_rc_high (tt, 1.8 V, 27 C, RC high) | rejection | rejection_db (ppf_rejection) | 46.69 dB | at least 40 | met |
| tt_rc_high (tt, 1.8 V, 27 C, RC high) | ron | path_spread_pct (iq_spread) | 0.04512 % | at most 0.25 | met |
| tt_rc_low (tt, 1.8 V, 27 C, RC low) | conversion | gain_db (conversion_gain) | 12.94 dB | at least 6 | met |
| tt_rc_low (tt, 1.8 V, 27 C, RC low) | conversion | bw_mhz (if_bandwidth) | 20.04 MHz | at least 8 | met |
| tt_rc_low (tt, 1.8 V, 27 C, RC low) | stability | pm_deg (phase_margin) | 63.67 deg | at least 55 | met |
| tt_rc_low (tt, 1.8 V, 27 C, RC low) | startup | settle_us (power_up) | 0.6877 us | at most 10 | met |
| tt_rc_low (tt, 1.8 V, 27 C, RC low) | lo_drive | gap_ps (lo_phase_gap) | 28.16 ps | at least 15 | met |
| tt_rc_low (tt, 1.8 V, 27 C, RC low) | stability | tail_margin_mv (plan rule) | 597.2 | at least 100 | met |
| tt_rc_low (tt, 1.8 V, 27 C, RC low) | lo_drive | rise_ps (plan rule) | 79.54 | at most 80 | met |
| tt_rc_low (tt, 1.8 V, 27 C, RC low) | rejection | rejection_db (ppf_rejection) | 47.04 dB | at least 40 | met |
| tt_rc_low (tt, 1.8 V, 27 C, RC low) | ron | path_spread_pct (iq_spread) | 0.04512 % | at most 0.25 | met |
| ss_rc_low (ss, 1.62 V, -40 C, RC low) | conversion | gain_db (conversion_gain) | 12.1 dB | at least 6 | met |
| ss_rc_low (ss, 1.62 V, -40 C, RC low) | conversion | bw_mhz (if_bandwidth) | 21.91 MHz | at least 8 | met |
| ss_rc_low (ss, 1.62 V, -40 C, RC low) | stability | pm_deg (phase_margin) | 65.05 deg | at least 55 | met |
| ss_rc_low (ss, 1.62 V, -40 C, RC low) | startup | settle_us (power_up) | 0.8452 us | at most 10 | met |
| ss_rc_low (ss, 1.62 V, -40 C, RC low) | lo_drive | gap_ps (lo_phase_gap) | 41.25 ps | at least 15 | met |
| ss_rc_low (ss, 1.62 V, -40 C, RC low) | stability | tail_margin_mv (plan rule) | 307.2 | at least 100 | met |
| ss_rc_low (ss, 1.62 V, -40 C, RC low) | lo_drive | rise_ps (plan rule) | 110.7 | at most 80 | missed |
| ss_rc_low (ss, 1.62 V, -40 C, RC low) | rejection | rejection_db (ppf_rejection) | 47.14 dB | at least 40 | met |
| ss_rc_low (ss, 1.62 V, -40 C, RC low) | ron | path_spread_pct (iq_spread) | 0.03475 % | at most 0.25 | met |
| ff_rc_high (ff, 1.98 V, 85 C, RC high) | conversion | gain_db (conversion_gain) | 15.57 dB | at least 6 | met |
| ff_rc_high (ff, 1.98 V, 85 C, RC high) | conversion | bw_mhz (if_bandwidth) | 10.18 MHz | at least 8 | met |
| ff_rc_high (ff, 1.98 V, 85 C, RC high) | stability | pm_deg (phase_margin) | 74.71 deg | at least 55 | met |
| ff_rc_high (ff, 1.98 V, 85 C, RC high) | startup | settle_us (power_up) | 0.8588 us | at most 10 | met |
| ff_rc_high (ff, 1.98 V, 85 C, RC high) | lo_drive | gap_ps (lo_phase_gap) | 26.72 ps | at least 15 | met |
| ff_rc_high (ff, 1.98 V, 85 C, RC high) | stability | tail_margin_mv (plan rule) | 874.5 | at least 100 | met |
| ff_rc_high (ff, 1.98 V, 85 C, RC high) | lo_drive | rise_ps (plan rule) | 66.02 | at most 80 | met |
| ff_rc_high (ff, 1.98 V, 85 C, RC high) | rejection | rejection_db (ppf_rejection) | 46.52 dB | at least 40 | met |
| ff_rc_high (ff, 1.98 V, 85 C, RC high) | ron | path_spread_pct (iq_spread) | 0.04471 % | at most 0.25 | met |

<!-- end of crossed table -->
