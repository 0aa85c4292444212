# Amplifier noise at 4 MHz

The noise bench estimates the double-sideband noise figure from two .noise runs, one on the filter and followers at the LO frequency and one on a single amplifier at 4 MHz fed from a kit resistor equal to two translated paths (360 ohm). The specification's stretch row asks for 20 dB or less. The filter and followers alone give 21.5 to 22.3 dB (`nf_rf_db`), so the row cannot be met by the amplifier, and the work below cuts the amplifier's share as far as the gating rows allow.

## Breakdown by device

ngspice's `.noise` keeps each generator's output density. The table gives each device's share of the output noise density at 4 MHz in the noise bench's amplifier, at tt without mismatch. Each row stands for one device; its twin on the other side contributes the same. The path resistor is the bench's source and is taken out of `amp_noise_nv`.

| Device | First cut (nV/rtHz) | Share | Flicker part | After the third attempt (nV/rtHz) | Share |
|---|---|---|---|---|---|
| Folding sink (MSP, MSN) | 93.6 | 41.7% | 73% | 34.9 | 19.5% |
| Input pair (MINP, MINN) | 30.3 | 4.4% | 10% | 29.8 | 14.2% |
| Sink resistor (RSP, RSN) | | | | 19.6 | 6.2% |
| PMOS load (MLP, MLN) | 18.6 | 1.6% | 6% | 15.8 | 4.0% |
| NMOS cascode (MCP, MCN) | 11.0 | 0.6% | 72% | 3.6 | 0.2% |
| Feedback resistor (RFP, RFN) | 5.5 | 0.1% | | 5.5 | 0.5% |
| Path resistor (bench source) | 25.8 | 3.2% | | 26.0 | 10.8% |
| Total output | 144.9 | | | 79.1 | |

In the first cut the sinks gave 83% of the output noise power. They carry 240 uA, more than the input pair, at 40/0.5 their gm (2.8 mS) exceeded the pair's (2.2 mS), and at 4 MHz three quarters of their noise was flicker. Every other device in the OTA, the CMFB and the bias cell is below 1 nV/rtHz at the output.

## Attempts

Each attempt was measured by the noise bench at the three corners. Attempts 1 and 2 ran on a copy of the leaf netlists taken before the work began. The kept design ran on the committed netlists, whose filter and followers had moved `nf_rf_db` by about +0.2 dB in the meantime.

| | Change | tt | ss_cold | ff_hot | Cost |
|---|---|---|---|---|---|
| First cut | | 34.3 dB | 33.2 dB | 35.6 dB | |
| 1 | Sinks 80/1 (four times the area, same W/L), input pair 400/1, CMFB replica 1:2.5 with 96 uA tails | 32.0 dB | 30.4 dB | 33.5 dB | phase margin 65.1 to 62.0 degrees, supply current +0.4 mA |
| 2 | As 1, with 500 ohm under each sink, 1.25 kohm under the replica, VBNC 120 mV higher | 28.2 dB | 26.4 dB | 30.0 dB | CMFB error pair out of saturation at ff, 1.98 V, 85 C (-7 mV) |
| 3 (kept) | As 1, with 250 ohm under each sink, about 660 ohm under the replica, VBNC 60 mV higher | 29.5 dB | 27.6 dB | 31.3 dB | error pair drain margin 97 mV at ff hot (was 163 mV after attempt 1), phase margin 61.9 degrees |

Attempt 1 cuts the sinks' flicker noise by their area. Their channel noise stays, because gm is set by W/L and current. Attempts 2 and 3 degenerate the sinks, which divides their noise current by 1 + gm R (1.7 at 250 ohm, 2.4 at 500 ohm) and adds the resistor's own 4kT/R. The degeneration drop is given back by raising VBNC, so every sink keeps at least 0.15 V above its Vdsat at ss, 1.62 V, -40 C. It also raises CMC by the drop, which eats the CMFB error pair's drain margin at ff hot. At 500 ohm that margin was gone, and 1 kohm also cost the phase margin (50.5 degrees at ff hot), so attempt 3 stops at 250 ohm.

## Status

The stretch row is open. The best figures that hold every gating row are 29.5 dB at tt, 27.6 dB at ss_cold and 31.3 dB at ff_hot. What is left above the filter's own 22 dB is the amplifier at a noise gain near 12, where the input pair and the sinks now weigh about equally. Further steps would be a larger input-pair current (with the sinks and the CMFB replica scaled with it) or a higher source impedance at the amplifier input, which the translated path sets.
