# Switch core layout

The switch core is drawn by `layout/mixer_core.tcl` (`make build/layout/mixer_core.gds`). Each of the sixteen nfet_01v8 switches (W = 20 um in four 5 um fingers, L = 0.15 um) comes from the PDK's Magic generator with its own guard ring. The wiring is plain metal painted by the script. The cell measures 55.6 um by 19.9 um (1104 um2).

## Floorplan

The switches sit in one row of 18 slots at a 3.06 um pitch. Adjacent guard rings overlap, so every pair of neighbours shares one tap strip. Slots 0 and 17 hold dummies, which give the outer switches the same surroundings as the inner ones. Twelve metal3 buses run the full length of the row:

| Bus | Tracks | Width | Connection |
|---|---|---|---|
| IP, QP, QN, IN | over the devices, top to bottom | 0.9 um | via2 on the three source strips of each switch |
| R0, R90, R180, R270 | below the devices | 1.5 um | via2 on a 2.18 um metal2 drain plate |
| P0, P90, P180, P270 | below the RF buses | 1.0 um | via1 and via2 on a 0.4 um metal1 gate strap |

The source and drain strips of every finger are doubled in metal1 and metal2 over their whole length. The gate contacts, which the generator places alternately above and below the fingers, are joined by metal1 bars to a strap in the gap to the right of each switch. A metal1 rail on the top side of the guard rings carries VSS.

Every port is labelled on metal3 (VSS on metal1) at the middle of its bus. The LO labels sit half a pitch to the right, clear of the gate vias in the middle gap.

## Centroid assignment

Slots 1 to 16 hold the switches in this order (input, phase):

| Slot | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Switch | IP P270 | QN P90 | IN P180 | QP P0 | QP P90 | IN P270 | QN P0 | IP P180 |

| Slot | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|
| Switch | IN P0 | QP P180 | IP P90 | QN P270 | QN P180 | IP P0 | QP P270 | IN P90 |

The four switches of each amplifier input, of each LO phase and of each RF node all have their centroid at the middle of the row. The four slots of each input also lie at the same summed distance from the middle (16 slots), so the bus resistance that a port at the middle adds averages to the same value on every input path. The order was found by a bounded swap search with a fixed seed.

## Dummies

Each dummy is the same generated device. Its gate bars, its five source and drain strips (joined by a metal2 plate) and its guard ring are all tied to the VSS rail. With gate, source, drain and body on one net, LVS drops both as shorted dummies, so the schematic needs no change.

## Wire lengths

All twelve buses are 55.4 um long. Every gate strap runs from the top gate bar to the bottom of the LO field (19.2 um), and every drain plate to the bottom of the RF field (8 um), whatever track it taps. Each LO phase, each RF node and each amplifier input therefore carries the same metal. Note that the outer tracks have one neighbour fewer, so the extracted capacitance still differs by up to 4 fF between LO phases.

## Extraction

Run `signoff run signoff/mixer_core.toml -j 2` (run 2 in the table at the end). DRC is clean in the KLayout deck and in Magic, and LVS matches 16 devices and 13 ports. The extraction with wire resistance holds 323 fF of wiring capacitance (`mixer_core.wiring_fF`). Counted on each net, including coupling:

| Net | Extracted in the cell | Estimate between cells |
|---|---|---|
| R0 to R270 | 54 to 57 fF | 20 fF |
| P0 to P270 | 33 to 37 fF | 30 fF |
| IP, IN | 50 fF | 20 fF |
| QP, QN | 52.5 fF | 20 fF |
| VSS | 73 fF | |

The cell's own wiring thus roughly doubles the load of each RF node and amplifier input that the top level carries as its estimate.

## On-resistance

The bench `benches/mixer_ron.sp` holds 10 mV across every switch with the channel at VCM (0.45 V). Four copies of the core each hold one LO phase at the rail, so one operating point gives all sixteen on-resistances. The row `iq_spread` takes the on-resistance of each amplifier input averaged over its four phases and reports the worst deviation from the mean of the four inputs.

| Corner | Switch R on, mean | Worst switch | Worst switch from mean | iq_spread |
|---|---|---|---|---|
| tt | 83.8 ohm | 84.7 ohm | 1.05% | 0.045% |
| ss_cold | 108.1 ohm | 108.9 ohm | 0.81% | 0.035% |
| ff_hot | 84.3 ohm | 85.2 ohm | 1.04% | 0.045% |

The limit is 0.25%. The spread of the input paths enters the I/Q gain error weighted by R on over the path resistance of the conversion-gain budget (about 180 ohm plus the extra R on below), which is at most 0.5 at ss_cold. A 0.25% spread then adds at most 0.125% of gain error, close to the 0.1% that the image-rejection budget gives the random switch mismatch. Added in quadrature to the 0.62% of that budget, it costs under 0.2 dB of image rejection. The remaining spread comes from the input tracks. I uses the outer tracks and Q the inner ones, which leaves 0.075 ohm between them at tt.

The single switches differ by up to 1% because the bus resistance from a port to a tap grows with its distance from the middle of the row. The centroid assignment cancels this on every input path.

Note that the extracted switch is about 18 ohm above the schematic's 65.5 ohm at tt (run 3). Extracted with capacitance only it measures 58.6 ohm (run 4), because the extracted devices carry no nrd and nrs. The resistance extraction adds about 25 ohm. In the extracted netlist most of it sits in resistors of about 34 ohm between each finger's terminal and its metal strip, where Magic lumps the diffusion contacts. From their sheet resistance, the buses and straps add about 1 ohm. The conversion-gain budget assumes 65 ohm, so the level above should be simulated with the extracted core before the gain margin at ss_cold is trusted.

## Runs

| Run | Command | Result |
|---|---|---|
| 1 | `signoff run signoff/mixer_core.toml -j 2 --out /tmp/mixdraw/run1` | SIGNOFF PASS |
| 2 | `signoff run signoff/mixer_core.toml -j 2 --out /tmp/mixdraw/run2` | SIGNOFF PASS, the figures of this note |
| 3 | `signoff sim signoff/mixer_core.toml ron --corner tt --schematic` | 65.5 ohm for every switch |
| 4 | `signoff sim signoff/mixer_core.toml ron --corner tt`, with `parasitics = "c"` for that run only | 58.6 ohm for every switch |
