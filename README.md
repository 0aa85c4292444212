# Arnquad

Arnquad is a double-quadrature down-converter IP for the sub-GHz receiver of a wireless microcontroller, on SKY130. It takes differential RF at 300 to 930 MHz from the receiver's LNA and delivers a complex low-IF output, I + jQ, with image rejection that holds without trim over corners and mismatch. An RC polyphase filter turns the RF into four phases, source followers buffer them into a sixteen-switch passive mixer driven by a 25% four-phase LO, and two fully differential transimpedance amplifiers sum the mixer's currents. Because both the RF and the LO are in quadrature, their phase errors multiply rather than add. The polyphase filter and the switch core are drawn in Magic, and every bench of the whole circuit simulates their extraction.

```
             ppf (drawn)        4 x sf_buffer      mixer_core (drawn)  2 x tia
RFP --||--+------------------+-- SF --||-- m0 ---+---------------+--> ota/cmfb/tia_fb --> IP, IN
          | 4 RC stages      |-- SF --||-- m90 --| 16 nfet       |
RFN --||--+ poles 1210, 695, |-- SF --||-- m180 -| switches      |--> ota/cmfb/tia_fb --> QP, QN
   10 pF    400, 230 MHz     +-- SF --||-- m270 -+---------------+
                                                    ^ p0 p90 p180 p270
LO0, LO90, LO180, LO270 ---------- 4 x lo_driver ---+
IREF 10 uA ----------------------- bias ------------- VB, VBN, VBP, VBPC, VBNC, VCM 0.45 V
```

## Results

Every figure below comes from one whole run of `.ci/run` on a clean clone of commit 70541d7, which ran `signoff run` on each configuration in `signoff/`. "Extracted core" means the whole circuit with the filter and the switch core extracted from their layouts (capacitance only) and every other cell from its schematic. "Schematic" means a bench whose cells are all schematics. Rows marked (project) are the project's own, beside the locked rows of the specification. Margin is the distance from the limit at the worst point.

| Row | Limit | Worst | Where | Bench | Netlist | Margin | Status |
|---|---|---|---|---|---|---|---|
| Image rejection, typical, no mismatch | at least 45 dB | 71.0 dB (floor 99.6 dB) | tt | irr | extracted core | 26.0 dB | met, a lower bound |
| Image rejection, worst of 10 mismatch samples at every corner | at least 35 dB | 44.3 dB | ss_cold, sample 8 | irr | extracted core | 9.3 dB | met |
| Conversion gain at 4 MHz, LO 433.92 MHz | at least 6 dB | 12.9 dB | ff_hot, 85 C | conversion | extracted core | 6.9 dB | met |
| Conversion gain, LO 300 MHz (project) | at least 6 dB | 12.7 dB | ff_hot | conversion | extracted core | 6.7 dB | met |
| Conversion gain, LO 930 MHz (project) | at least 6 dB | 11.9 dB | ff_hot | conversion | extracted core | 5.9 dB | met |
| IF bandwidth, -3 dB against 2 MHz | at least 8 MHz | 11.3 MHz | ss_cold, 85 C | conversion | extracted core | 3.3 MHz | met |
| Phase margin, worst of four loops | at least 55 deg | 61.9 deg | ff_hot, 85 C | stability | extracted core | 6.9 deg | met |
| Power-up settling, later of ramp and outputs at VDD | at most 10 us | 0.92 us | ss_cold, -40 C | startup | extracted core | 9.1 us | met |
| Supply rejection at 1 MHz, worst of 5 mismatch samples at every corner | at least 40 dB | 48.3 dB | ss_cold, sample 3 | psrr | extracted core | 8.3 dB | met |
| Supply current, LO 915 MHz | at most 15 mA | 10.7 mA | tt | current | extracted core | 4.3 mA | met |
| Output offset, worst of 10 mismatch samples at every corner (project) | at most 40 mV | 35.4 mV | ss_cold, sample 10 | irr | extracted core | 4.6 mV | met |
| LO phase gap at the switch threshold, LO 930 MHz (project) | at least 15 ps | 26.7 ps | ff_hot | lo_drive | extracted switch core | 11.7 ps | met |
| Noise figure, double sideband at 4 MHz, an estimate (stretch) | at most 20 dB | 31.3 dB | ff_hot | noise | extracted filter | -11.3 dB | missed, gates nothing, pending |
| Model against transistors | within 4 dB | none | | model | | | not built, pending |

The typical image rejection is a lower bound, although it sits far below the floor of its own projection, because a numerical error that is coherent with the IF tone would not show in the empty bins that set the floor. With the core extracted it reads 71.0 dB, against about 92 dB on the schematic. The extracted switch core adds couplings of 1 to 8 fF from each LO phase and RF node into the amplifier inputs, which the schematic does not hold; which of them sets the figure was not traced. The noise figure is an estimate from two .noise runs, because ngspice has no periodic noise analysis. It missed its stretch limit after three recorded attempts (design note "Amplifier noise at 4 MHz"), and it stands in `signoff/pending` with its best figure.

### Drawn cells

| Cell | Area | DRC (KLayout, Magic) | LVS | Own row | Wiring extracted | Estimate it replaced |
|---|---|---|---|---|---|---|
| ppf | 202,500 um2 | clean | match | wrong-sequence rejection, 300 to 930 MHz: 46.7 dB worst (tt), at least 40 dB | 2526 fF | 710 fF of bottom-plate and wire loads |
| mixer_core | 1,104 um2 | clean | match | I/Q spread of the path on-resistance: 0.045% worst (tt), at most 0.25% | 323 fF | none inside the cell (the 280 fF between cells stays in the top cell) |

The filter's extracted wiring includes about 1.48 pF that Magic counts across the MIM capacitors (metal 4 over metal 3), equal on every phase, which lowers each pole by about 4%. The planted layout fault (one filter output routed long, about 23 fF more on R0) keeps LVS clean and is caught by the filter's own row, which it takes to 38.6 dB at tt in the same run. The layouts are pictured in `doc/layout_ppf.png` and `doc/layout_mixer_core.png` (`make pictures`).

### Crossed corners

Each block's shortest bench was run once, outside CI, at twelve crossings of process, supply, temperature and passives (`make crossed`). Every row held at every crossing; the table and the one rule of the plan that missed (the LO gate rise, replaced by a check of the band end) are in the design note "Crossed corners".

### CPU time

CPU minutes of each bench in the CI run above, with the core extracted, beside the first cut's figures on the schematic. Each run is one single-threaded ngspice process, and its minutes were read from the run folders by `tools/run_minutes.py`. The whole of `.ci/run` took 83.8 minutes of wall time on the machine's 8 cores (609 CPU minutes), well over the 30 minutes that CI aims at. What took the time is the extracted switch core: its extraction holds each switch as four separate fingers and couples the LO phases into the RF nodes and the amplifier inputs, and the whole-circuit transients run about 3.7 times slower than on the schematic. The image-rejection and supply-rejection runs with mismatch, whose sample counts the specification sets, take 512 of the 612 minutes. The two drawn cells' configurations took 1.5 minutes together. On a machine with fewer cores the run would not fit CI's limit, so a cheaper netlist of the switch core is the first open item.

| Bench | Runs | CPU minutes, extracted core | CPU minutes, first cut on the schematic |
|---|---|---|---|
| irr | 31 | 334.1 | 100.3 |
| psrr | 15 | 178.3 | 40.7 |
| conversion | 12 | 94.1 | 23.1 |
| current | 1 | 2.9 | 0.7 |
| startup | 6 | 1.4 | 0.4 |
| stability | 6 | 1.0 | 0.2 |
| lo_drive | 3 | 0.2 | |
| noise | 3 | 0.1 | under 0.1 |
| all | 77 | 612.1 | 165.5 |

## Running it

You need ngspice 45, xschem, Magic, Netgen, KLayout, Python 3 with NumPy and pytest, the SKY130 PDK (sky130A) under `$PDK_ROOT`, and the `signoff` command, the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Run the image-rejection bench at the typical corner:

```
make irr
```

Run every test and sign off every configuration (this is what CI runs):

```
make test
```

`make` alone netlists the schematics into `build/schematic/`, and `make layout` draws the two layouts into `build/layout/`. While you work on one bench, `signoff sim signoff/arnquad.toml BENCH --corner tt --samples 0` runs it at one corner without its mismatch samples, and `--schematic` runs it on the schematics of the drawn cells.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with the microcontroller's digital core |
| RFP, RFN | input | Differential RF, 300 to 930 MHz, AC-coupled on chip |
| LO0, LO90, LO180, LO270 | input | Four-phase LO, rail to rail, 25% duty cycle, LO90 a quarter period after LO0 |
| IREF | input | 10 uA reference current into the pin |
| IP, IN, QP, QN | output | Complex IF, common mode VCM (0.45 V at 1.8 V) |

The wanted tone at LO + 4 MHz appears at +4 MHz in I + jQ, and the image at LO - 4 MHz at -4 MHz.

## Design

The leaf cells are xschem schematics in `schematic/`, each with the reason for every size beside the device. The amplifier (`netlist/tia.spice`) and the top cell (`netlist/arnquad.spice`) are hand-written SPICE above them. The top cell also holds the estimated wiring between the cells (`arnquad_wiring`), equal for each phase: 10 fF on each filter output, 20 fF on each follower-to-switch net, 30 fF on each LO phase and 20 fF on each amplifier input. The drawn cells carry only their own wiring, from extraction.

| Cell | Contents |
|---|---|
| ppf | 10 pF input coupling, four RC stages (200 to 820 ohm, 0.66 to 0.84 pF), 20 kohm bias resistors to VB; drawn by `layout/ppf.tcl` with four-fold rotational symmetry and dummy resistors |
| sf_buffer | nfet_01v8_lvt follower 36/0.15 at 1 mA, 100/0.5 sink on VBN, 5 pF output coupling |
| mixer_core | 16 nfet_01v8 switches 20/0.15 at VCM; drawn by `layout/mixer_core.tcl` as a common-centroid row with dummies at both ends |
| lo_driver | Two inverters, a wide first-stage pull-up and a wide last-stage pull-down, so adjacent phases never overlap at the switch threshold |
| ota | pfet_01v8_lvt input pair 400/1, NMOS folded cascode with 80/1 sinks over 250 ohm, common-source PMOS-loaded output stage, 0.85 pF Miller capacitors with 1.5 kohm nulling resistors |
| cmfb | 2 x 50 kohm sense with 0.3 pF across each, degenerated lvt error pair that can move the whole sink current, replica of a sink at 1:2.5 |
| tia_fb | 2 kohm and 4.0 pF feedback on each side, 20 pF shunt on each input |
| bias | Mirrors from IREF, VB from a copy of the follower, VCM from a divider at VDD / 4 |

The benches in `benches/` are plain ngspice decks that load each block with its next stage: the RF comes from a 100 ohm differential source at -40 dBm, the LO from four 25% pulse trains with 60 ps edges through 50 ohm (LO90 and LO270 a further 2 degrees late), VDD through 1 ohm, and each output pair carries 1 pF to VSS on each side and 20 kohm across. The waveforms go to the extractors in `python/arnquad/`, which are product code with their tests in `tests/`.

| Bench | Configuration | What it runs | Figures |
|---|---|---|---|
| irr | arnquad | Whole circuit, LO at 433.92 MHz, wanted then image tone, 0.5 us window after 0.2 us | irr_db, irr_floor_db, gain_db, offset_mv |
| conversion | arnquad | Whole circuit, eight wanted-side tones from 2 to 30 MHz IF, LO frequency as a parameter | gain_db (4 MHz), bw_mhz |
| psrr | arnquad | Whole circuit, wanted tone and 10 mV of 1 MHz ripple on VDD, 1 us window | psrr_i_db, psrr_q_db, psrr_db (the worse) |
| current | arnquad | Whole circuit, LO at 915 MHz, average over 100 LO periods | idd_ma |
| stability | arnquad | Each amplifier with the mixer and followers, LO held in P0, both loops opened by double injection | each loop's margin and crossing, pm_deg, tail_margin_mv |
| startup | arnquad | Whole circuit, LO held: 1 us supply ramp, then a run with every output started at VDD | settle_us (the later of the two) |
| noise | arnquad | Two .noise runs: RF side at the LO frequency, one amplifier at 4 MHz | nf_dsb_db (an estimate), noise_gain |
| lo_drive | arnquad | Four drivers into the switch core and its wiring, LO at 930 MHz | rise_ps, ontime_pct, gap_ps |
| rejection | ppf | The extracted filter from the 100 ohm source, each output loaded by a follower's gate, .ac over 300 to 930 MHz | rejection_db |
| ron | mixer_core | The extracted switch core with each phase held in turn, channel at VCM, wire resistance extracted | path_spread_pct, ron_max_ohm |

The irr bench prints the floor of its own projection, taken from the empty frequency bins beside +4 MHz, and a rejection counts as measured only where it sits at least 10 dB below its floor. `offset_mv` is the larger DC of I and Q over the same window; the project holds it to 40 mV, a tenth of the differential range that the outputs share with the complex IF filter that follows.

## Open items

What is not built or not met yet stands in `signoff/pending`, which CI prints at the end of every run: the model and its agreement row, the two planted circuit faults, the datasheet, and the stretch noise row, and a cheaper netlist of the extracted switch core for CI's time. The design notes in `doc/notes/` record each design failure with its cause and fix, and `doc/design_review.rst` holds the review findings with the runs that cover them.
