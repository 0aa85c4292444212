# LO phase gap at each corner's switch threshold

The lo_drive bench read the gap between adjacent LO phases where the switch gates crossed a fixed 1.25 V. A switch conducts once its gate passes VCM plus its threshold voltage, and both move with the corner, so a fixed level can misstate the gap. The bench now takes the level from each corner's own operating point.

## How the threshold is found

The switch core is simulated from its extraction, whose devices are renumbered, so no switch of the core can be probed. The bench holds a replica instead: one nfet_01v8 of the switch's size (20/0.15 in four fingers, as in the switch core's schematic), with its source and drain at VCM (VDD / 4, as the bench's channels), its gate at VDD and its body at VSS. It has its own sources and shares no node with the drivers or the core. An `op` in the bench's control block gives VCM plus the replica's `vth`, the transient follows, and every crossing is measured at that level. If the operating point fails, ngspice leaves no new plot, and the bench prints `error:` and no figure, so signoff reports the row as not measured. Both halves were checked once, the report with a draft of the bench that did not save the replica's node, and the failed operating point with two voltage sources in parallel added to a copy of the deck. When the Newton iterations fail and ngspice falls back to a transient operating point (forced in a copy of the deck with `itl1=2`, `noopiter` and no gmin or source stepping), the replica's threshold still comes out the same (1.235462 V against 1.235464 V at tt), because its terminals sit on ideal sources.

The replica loads nothing. With the level forced back to 1.25 V in a copy of the tt deck, the new bench gives exactly the old figures (rise 79.552 ps, on-time 21.821%, gap 28.164 ps).

## Figures

Before is the committed bench at 1.25 V, and after is the bench with the replica. Both were made by `signoff sim signoff/arnquad.toml lo_drive --corner CORNER`, with the LO at 930 MHz, on the extracted switch core.

| Corner | Threshold before | Threshold after | rise_ps before | after | ontime_pct before | after | gap_ps before | after |
|---|---|---|---|---|---|---|---|---|
| tt | 1.25 V | 1.2355 V | 79.55 | 79.15 | 21.82 | 21.88 | 28.16 | 27.56 |
| ss_cold | 1.25 V | 1.2588 V | 110.68 | 111.13 | 20.59 | 20.53 | 41.27 | 41.89 |
| ff_hot | 1.25 V | 1.2231 V | 66.02 | 65.50 | 21.96 | 22.04 | 26.72 | 25.88 |

The least gap is 25.9 ps at ff_hot, against the row's 15 ps. The bench prints the level it used as `vth_sw_v`.

## Which threshold

At tt the replica's model threshold puts the level at 1.235 V. Two other readings of the same replica, from a sweep of its gate with 10 mV across it, agree within 30 mV. Linear extrapolation from the point of largest gm gives 1.242 V, and a drain current of 100 nA times W/L (13.3 uA) is reached at 1.261 V. The third round of the design review put the turn-on near 1.18 V, where this sweep gives 3.2 uA (about 3 kohm against 59 ohm with the gate at VDD), and read the gap as 21.0 ps at 1.05 V and 16.3 ps at 0.9 V. Those runs were not repeated here. At 1.05 V the replica carries 0.16 uA and at 0.9 V 3 nA, so neither level is where a switch conducts. The sweep was a one-off deck outside the project, with the tt header of the bench's run.
