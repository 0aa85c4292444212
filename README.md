# Arnquad

Arnquad is a double-quadrature down-converter IP for the sub-GHz receiver of a wireless microcontroller, on SKY130, with a wideband LNA in front of it. The LNA takes single-ended RF at 300 to 930 MHz from a 50 ohm antenna match and drives the down-converter differentially. The down-converter delivers a complex low-IF output, I + jQ, with image rejection that holds without trim over corners and mismatch. An RC polyphase filter turns the RF into four phases, source followers buffer them into a sixteen-switch passive mixer driven by a 25% four-phase LO, and two fully differential transimpedance amplifiers sum the mixer's currents. Because both the RF and the LO are in quadrature, their phase errors multiply rather than add. The LNA is a noise-cancelling balun, a leaf of its own with its own configuration. The polyphase filter and the switch core are drawn in Magic, and every bench of the whole circuit simulates their extraction.

```
            lna                      ppf (drawn)        4 x sf_buffer      mixer_core (drawn)  2 x tia
RFIN --||--+-- CG ----- SF -- RFP --||--+------------------+-- SF --||-- m0 ---+---------------+--> ota/cmfb/tia_fb --> IP, IN
   37 pF   |                            | 4 RC stages      |-- SF --||-- m90 --| 16 nfet       |
           +-- CS ----- SF -- RFN --||--+ poles 1210, 695, |-- SF --||-- m180 -| switches      |--> ota/cmfb/tia_fb --> QP, QN
HG ----------- gain mode          10 pF   400, 230 MHz     +-- SF --||-- m270 -+---------------+
IREF_LNA 10 uA - LNA bias                                                          ^ p0 p90 p180 p270
LO0, LO90, LO180, LO270 ------------------------------------------- 4 x lo_driver ---+
IREF 10 uA -------------------------------------------------------- bias ------------- VB, VBN, VBP, VBPC, VBNC, VCM 0.45 V
```

## Results

Every figure below comes from one whole run of `.ci/run` on a clean clone of commit 040c4f2, in a fresh Python environment with an empty HOME, which ran `signoff run` on each configuration in `signoff/`. It ended SIGNOFF PASS on `arnquad`, `ppf` and `mixer_core`, and SIGNOFF OPEN on `lna`, whose only open items are the LNA's two noise rows, listed in `signoff/pending`. No run of it reached its operating point through ngspice's transient fallback. "Extracted core" means the whole circuit with the filter and the switch core extracted from their layouts (capacitance only; the switch fingers merged after extraction) and every other cell from its schematic. "Model" is the Python model of I/Q errors, fed by block analyses of the same netlist. Rows marked (project) are the project's own, beside the locked rows of the specification. Margin is the distance from the limit at the worst point.

| Row | Limit | Worst | Where | Bench | Netlist | Margin | Status |
|---|---|---|---|---|---|---|---|
| Image rejection, typical, no mismatch | at least 45 dB | 70.5 dB (floor 101.6 dB) | tt | irr | extracted core | 25.5 dB | met, a lower bound |
| Image rejection, worst of 10 mismatch samples at every corner | at least 35 dB | 54.5 dB | ss_cold, sample 6 | irr | extracted core | 19.5 dB | met |
| Conversion gain at 4 MHz, LO 433.92 MHz | at least 6 dB | 12.5 dB | ff_hot, 85 C | conversion | extracted core | 6.5 dB | met |
| Conversion gain, LO 300 MHz (project) | at least 6 dB | 12.4 dB | ff_hot | conversion | extracted core | 6.4 dB | met |
| Conversion gain, LO 930 MHz (project) | at least 6 dB | 11.6 dB | ff_hot | conversion | extracted core | 5.6 dB | met |
| IF bandwidth, -3 dB against 2 MHz | at least 8 MHz | 12.1 MHz | ss_cold, 85 C | conversion | extracted core | 4.1 MHz | met |
| Phase margin, worst of four loops | at least 55 deg | 68.2 deg | ff_hot, 85 C | stability | extracted core | 13.2 deg | met |
| Power-up settling, every output within 20 mV of VCM's final value, from the start of a 1 us supply ramp (the later of that and a start with outputs at VDD) | at most 10 us | 6.36 us | ss_cold, 85 C | startup | extracted core | 3.6 us | met |
| Supply rejection at 1 MHz, worst of 5 mismatch samples at every corner | at least 40 dB | 51.2 dB | ss_cold, sample 4 | psrr | extracted core | 11.2 dB | met |
| Supply current, LO 915 MHz | at most 15 mA | 12.7 mA | tt | current | extracted core | 2.3 mA | met |
| Model image rejection less the transistors', 2 mismatch samples at every corner | -4 to +4 dB | -0.60 dB (-0.60 to +0.21) | ss_cold, sample 2 | model | model and extracted core | 3.4 dB | met |
| Output offset, worst of 10 mismatch samples at every corner (project) | at most 40 mV | 14.9 mV | tt, sample 8 | irr | extracted core | 25.1 mV | met |
| Image-rejection floor less the figure, typical (project) | at least 10 dB | 31.1 dB | tt | irr | extracted core | 21.1 dB | met |
| Image-rejection floor less the figure, 10 mismatch samples at every corner (project) | at least 10 dB | 21.7 dB | ss_cold, sample 10 | irr | extracted core | 11.7 dB | met |
| Model and transistors below their floors, 2 mismatch samples at every corner (project) | at least 20 dB | 32.1 dB | ss_cold, sample 2 | model | model and extracted core | 12.1 dB | met |
| Model RF quadrature error at the filter outputs, magnitude (project) | at most 0.02 | 0.0054 | ss_cold | model, held .ac | extracted filter | 0.0146 | met |
| LO phase gap at each corner's switch threshold, LO 930 MHz (project) | at least 15 ps | 25.9 ps | ff_hot | lo_drive | extracted switch core | 10.9 ps | met |
| Noise figure, double sideband at 4 MHz, an estimate, typical (project) | at most 24 dB | 22.9 dB | tt | noise | extracted filter | 1.1 dB | met |
| Noise figure, double sideband at 4 MHz, an estimate, every corner (project) | at most 25 dB | 24.2 dB | ff_hot | noise | extracted filter | 0.8 dB | met |
| Noise figure, double sideband at 4 MHz, an estimate (stretch) | at most 20 dB | 24.2 dB | ff_hot | noise | extracted filter | -4.2 dB | missed, gates nothing, pending |
| Receiver noise figure, LNA and down-converter, an estimate, LO 433.92 MHz (project) | at most 7.5 dB | 7.16 dB (5.68 dB at tt) | ff_hot | receiver_noise | LNA and extracted filter | 0.34 dB | met |
| Receiver image rejection, LNA and down-converter, no mismatch (project) | at least 45 dB | 68.8 dB (floor 85.1 dB) | tt | receiver_irr | LNA and extracted core | 23.8 dB | met, a lower bound |
| Receiver image-rejection floor less the figure (project) | at least 10 dB | 16.3 dB | tt | receiver_irr | LNA and extracted core | 6.3 dB | met |
| LNA S11, 300 to 930 MHz, both modes (project) | at most -10 dB | -10.61 dB | ff_hot, high gain | lna_ac | LNA, extracted filter as load | 0.61 dB | met |
| LNA noise figure, high gain, worst of 300 to 930 MHz, typical (project) | at most 3 dB | 3.43 dB (3.07 dB at 433.92 MHz) | tt, 930 MHz | lna_noise | LNA, extracted filter as load | -0.43 dB | missed, pending |
| LNA noise figure, high gain, worst of 300 to 930 MHz, every corner (project) | at most 3.5 dB | 4.23 dB | ff_hot, 930 MHz | lna_noise | LNA, extracted filter as load | -0.73 dB | missed, pending |
| LNA gain into the down-converter, high gain, 433.92 MHz (project) | at least 25.4 dB | 26.7 dB (27.9 dB at tt) | ff_hot | lna_ac | LNA, extracted filter as load | 1.3 dB | met |
| LNA gain less the receiver's need at the corner (stretch) | at least 0 dB | -1.19 dB | ff_hot | lna_ac | LNA, extracted filter as load | -1.19 dB | missed, gates nothing, pending |
| LNA gain step between modes (project) | 16 to 20 dB | 18.5 dB (18.1 to 18.5) | tt | lna_step | LNA, extracted filter as load | 1.5 dB | met |
| LNA drains' DC change between modes (project) | -20 to +20 mV | under 0.1 mV | every corner | lna_step | LNA | 20 mV | met |
| LNA output amplitude balance, 300 to 930 MHz, both modes (project) | -0.5 to +0.5 dB | -0.46 dB | ss_cold, high gain | lna_ac | LNA, extracted filter as load | 0.04 dB | met |
| LNA output phase balance, 300 to 930 MHz, both modes (project) | -3 to +3 deg | +2.94 deg | ss_cold, high gain | lna_ac | LNA, extracted filter as load | 0.06 deg | met |
| LNA IIP3, low gain (project) | at least -10 dBm | -3.9 dBm (-16.5 dBm in high gain) | tt | lna_iip3 | LNA, extracted filter as load | 6.1 dB | met |
| LNA common-mode loop phase margin, both loops and modes (project) | at least 55 deg | 75.2 deg | tt | lna_stability | LNA | 20.2 deg | met |
| LNA power-up settling (project) | at most 10 us | 3.51 us | ss_cold | lna_startup | LNA | 6.5 us | met |
| LNA supply current, the larger mode (project) | at most 10 mA | 9.89 mA | tt | lna_step | LNA | 0.11 mA | met |

The typical image rejection is a lower bound, although it sits far below the floor of its own projection, because a numerical error that is coherent with the IF tone would not show in the empty bins that set the floor. Two project rows hold every irr run at least 10 dB below its floor, and one holds the model bench's floors 20 dB away, so a cheaper transient cannot pass on a numerical figure: a truncation tolerance of 14 once took one sample's floor from 99.4 to 73.8 dB and was dropped (design note "Cheaper whole-circuit transients"). With the core extracted the typical rejection reads 70.5 dB. The datasheet's run of the schematics at commit b963065, which is not a sign-off, read 93.0 dB there, 8.1 dB below its own floor, so on the schematic it is no more than a lower bound and the project's floor row would miss. The extracted switch core adds couplings of 1 to 8 fF from each LO phase and RF node into the amplifier inputs, which the schematic does not hold, and the model sees the same drop in its direct term. The noise figures are estimates from .noise runs, because ngspice has no periodic noise analysis. The down-converter meets the project's budget of 24 dB at tt and 25 dB at every corner, and missed its stretch limit after three recorded attempts and eight more (design note "Amplifier noise at 4 MHz").

The receiver, the LNA in front of the down-converter, meets its 7.5 dB at every corner and the 6 dB goal at tt. The LNA itself misses its own noise rows: 3.43 dB at tt against 3 dB, worst at the band's top, after twenty-seven recorded attempts (design note "LNA noise figure above its rows"). Within the LNA's 10 mA and its S11 row no attempt reached 3 dB. The best, with the common-source stage at 7.8 mA, gave 3.07 dB for 11.7 mA. Both rows stand in `signoff/pending`. The LNA's balance and current rows hold with little margin (0.04 dB, 0.06 degrees and 0.11 mA).

Against the CI run at commit ead8413 the down-converter changed in one place: a low-Vt keeper beside each first-stage lift, with the lifts trimmed from 50/1 to 42/1, which removed the transient operating point from every run of CI (design note "Operating point found only by the transient fallback at -40 C"). ngspice draws mismatch in netlist order, so the new devices give every mismatch sample a new draw: the worst image rejection moved from 52.5 to 54.5 dB, supply rejection from 47.8 to 51.2 dB, the output offset from 16.5 to 14.9 mV and the model's agreement from +0.10 to +0.71 dB to -0.60 to +0.21 dB. Without mismatch the figures moved by under 0.1 dB, and the power-up settled in 6.36 us against 7.01 us. The conversion bench now runs with a truncation tolerance of 14, which moved its figures by under 0.02 dB, and the model's `erf_abs` row runs the held .ac alone.

### Model

The model (`python/arnquad/model.py`) gives IRR = 4 / |eRF eLO / 2 + eMIX|^2 with complex errors, each taken from a block analysis of the whole-circuit netlist at the same corner and on the same mismatch draw: eRF from an .ac with the LO held, read at the filter outputs at the image frequency; eLO from a short transient of the four drivers with the bench LO, as the fundamental of each gate's overdrive above the switch threshold; and eMIX from two short transients with the LO running and an ideal four-phase set at the follower gates, one for each sequence, so that each amplifier sees the mixer's translated source impedance. Every deck prints the same device parameter, and the bench fails if two differ. The `model` bench then runs the whole-circuit irr deck on the same sample and prints both figures, their floors, and the three errors beside the transistors' own leak.

| Corner | Sample | Model | Transistors | Delta | Transistors' floor | Least floor margin | Product term share | Block CPU | Whole-circuit CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 62.60 dB | 62.62 dB | -0.02 dB | 99.4 dB | 33.4 dB | 6.0% | 96 s | 80 s |
| tt | 2 | 62.82 dB | 62.61 dB | +0.21 dB | 96.3 dB | 33.7 dB | 3.6% | 106 s | 81 s |
| ss_cold | 1 | 57.63 dB | 57.86 dB | -0.23 dB | 100.3 dB | 40.5 dB | 4.5% | 101 s | 76 s |
| ss_cold | 2 | 66.27 dB | 66.87 dB | -0.60 dB | 101.1 dB | 32.1 dB | 8.8% | 101 s | 76 s |
| ff_hot | 1 | 65.88 dB | 66.14 dB | -0.26 dB | 104.7 dB | 37.3 dB | 5.3% | 86 s | 72 s |
| ff_hot | 2 | 60.97 dB | 61.10 dB | -0.13 dB | 106.6 dB | 43.6 dB | 5.2% | 83 s | 74 s |

The least floor margin is the lesser of the mixer transients' floor less the model's figure and the whole circuit's floor less the transistors' figure, and the project row `model_floor_margin` holds it at 20 dB or more. The mixer transients project over two IF periods, because over one their floor sat near 90 dB and a sample once missed the row by 4.7 dB (design note "Model floor within 15 dB of a good mismatch sample"). CPU is ngspice's own count for the block decks and for the whole-circuit run, which is the irr deck itself, with its KLU solver and relative tolerance of 1e-3. The product term share is |eRF eLO / 2| over the model's leak |eRF eLO / 2 + eMIX|. With mismatch the product term is a few percent of the leak (3.6 to 8.8% on these samples, and a median of 2.3 to 3.3% a corner over the committed draws of `doc/model/summary.md`), although it reaches a third on the rare draw whose direct term is small, so `model_agreement` mostly compares the direct term eMIX, a short transient of the followers, switches, drivers and amplifiers, with the whole circuit. Without mismatch the product term is 11 to 22% of the leak at 433.92 MHz (from the errors in `doc/model/band.csv`). The product term's own input is held by the project row `erf_abs`, |eRF| at most 0.02 (the filter's 40 dB as an error magnitude), from the held .ac alone (`mixer = 0`) at every corner: 0.0037, 0.0054 and 0.0047 at tt, ss_cold and ff_hot. The planted filter fault below takes it to 0.023 to 0.028 at every corner.

`make model` runs the block analyses alone across the band and over mismatch draws, and writes `doc/model/` (see "Running it"). It last ran at commit ead8413, before the first stage's keepers, which change every mismatch draw, so its draws are those of that netlist and were not run again here. It ran 100 draws at tt and 50 at each of ss_cold and ff_hot, as many as the cores allowed beside the other work of that change. Its block analyses took 456 CPU minutes by ngspice's own count (26 for the band, 207, 129 and 95 for the draws at tt, ss_cold and ff_hot), 111 to 152 s a draw, with eight draws at a time beside two CI runs, so these are upper bounds. Against the 35 dB limit at 433.92 MHz the model gives:

| Corner | Draws | Failed | Worst | Median | Least floor margin | Product term share, median (range) |
|---|---|---|---|---|---|---|
| tt | 100 | 0 | 43.2 dB | 56.9 dB | 21.9 dB, none within 20 dB | 2.3% (0.3 to 21.4%) |
| ss_cold | 50 | 0 | 43.3 dB | 55.9 dB | 15.3 dB, 1 draw within 20 dB | 3.0% (0.6 to 34.1%) |
| ff_hot | 50 | 0 | 43.1 dB | 57.7 dB | 24.3 dB, none within 20 dB | 3.3% (0.7 to 35.7%) |

The columns are those of `doc/model/summary.md`. The draws within 20 dB of their floor are draws far above the limit, whose figure is then a lower bound. The product term's share is largest on the draws whose direct term happens to be small. With the old first stage the worst of 200 draws a corner was 40.2 to 40.8 dB and the median 52.9 to 53.2 dB. Without mismatch the model meets the extracted transistors within 1.4 dB across the band at every corner (model against transistors: tt 81.6 against 81.5 dB at 300 MHz, 70.7 against 70.6 dB at 433.92 MHz, 63.7 against 63.0 dB at 930 MHz; ss_cold 76.8 against 76.0 dB, 69.7 against 69.8 dB, 62.7 against 62.5 dB; ff_hot 82.0 against 80.6 dB, 74.0 against 73.5 dB, 63.1 against 63.2 dB; transistors from the datasheet's irr runs across the band, `signoff sim signoff/arnquad.toml irr --corner tt,ss_cold,ff_hot --samples 0 --at flo=300e6,433.92e6,930e6 -j 2`, at commit 7f9ecf5).

### Noise

The noise rows judge an estimate from two .noise runs, because ngspice has no periodic noise analysis: the filter and followers at the LO frequency, and one amplifier at 4 MHz fed from a resistor equal to its translated source. The amplifier's first stage is a 2800/1 low-Vt PMOS pair on NMOS loads degenerated by 600 ohm, with no folding current, and each follower's sink sits over 150 ohm. The table gives the noise bench at each corner, at 4 MHz IF unless it says otherwise.

| Figure | tt | ss_cold | ff_hot | tt, 1 MHz IF |
|---|---|---|---|---|
| Noise figure, double sideband (`nf_dsb_db`) | 22.9 dB | 21.7 dB | 24.2 dB | 23.1 dB |
| Filter and followers alone (`nf_rf_db`) | 21.1 dB | 20.5 dB | 21.5 dB | 21.1 dB |
| Amplifier input noise (`amp_input_nv`) | 1.96 nV/rtHz | 1.27 nV/rtHz | 2.80 nV/rtHz | 2.06 nV/rtHz |
| Down-converter noise in series with the source (`input_noise_nv`) | 18.0 nV/rtHz | 13.7 nV/rtHz | 22.9 nV/rtHz | 18.3 nV/rtHz |

Before this first stage the estimate was 29.5, 27.6 and 31.3 dB, with the amplifier's input noise at 6.41 nV/rtHz. `input_noise_nv` is the down-converter's own noise as a density in series with the source's open-circuit voltage, sqrt((F - 1) 4kT 100 ohm), which sets the gain that an LNA in front needs. The design notes "Amplifier noise at 4 MHz" and "RF-side noise" break both runs down by device, before and after. The stretch row of 20 dB is still missed, and its best attempt is in `signoff/pending`.

### Linearity

`make linearity` runs the whole circuit outside CI, with the extracted filter and switch core, the LO at 433.92 MHz and no mismatch: one tone at LO + 4 MHz swept up to compression, and two tones at LO + 4 and LO + 5 MHz for the third-order products at +3 and +6 MHz. Input power is the available power of one tone.

| Corner | Small-signal gain | Input P1dB | Output at P1dB, peak differential | IIP3, the worse product |
|---|---|---|---|---|
| tt | 14.2 dB | -7.2 dBm | 897 mV | 10.1 dBm |
| ss_cold | 14.6 dB | -8.0 dBm | 854 mV | 8.8 dBm |

The page `doc/linearity/README.md` gives the levels, the slope of each product and its floor. Its 28 simulations ran at commit 02c3ce3, and the page and `results.csv` were written from them at commit 990a0fc, whose circuit, benches and configuration are those of 02c3ce3. The products rise 2.55 to 3.17 dB per dB between levels (fitted 2.74 to 3.09), so an IIP3 holds for the levels used.

### LNA

The LNA is a noise-cancelling balun with its own configuration, `signoff/lna.toml`. A cascoded common-gate stage matches the 50 ohm antenna, and a cascoded common-source stage of about four times its gm senses the same input, so the common-gate device's channel noise cancels in the differential output. Each drain has a load resistor to VDD with a PMOS source beside it, held at 0.6 VDD by its own slow common-mode loop, and a deep n-well follower with its body on its source drives RFP or RFN. In low gain a resistor, a MIM capacitor and a switch shunt each drain, so the drains' DC does not move with the mode. Every LNA bench drives RFIN from 50 ohm through an estimate of the pad and the kit's ESD diode pair and loads the outputs with the down-converter's input, the extracted filter with a follower's gate on each output. Gain is OUTP - OUTN over half the source's open-circuit voltage, and the noise figure refers to a 50 ohm source at 290 K.

![LNA S11, gain and noise figure over the band in both modes](doc/datasheet/lna_band.png)

| Corner | S11, worst of band and modes | Gain, high gain, 300 / 433.92 / 930 MHz | Gain, low gain, 433.92 MHz | NF at 433.92 MHz / worst of band | Current |
|---|---|---|---|---|---|
| tt | -10.90 dB | 29.3 / 27.9 / 22.2 dB | 9.3 dB | 3.07 / 3.43 dB | 9.89 mA |
| ss_cold | -10.91 dB | 30.3 / 28.7 / 22.8 dB | 10.6 dB | 2.29 / 2.55 dB | 9.70 mA |
| ff_hot | -10.61 dB | 28.0 / 26.7 / 21.4 dB | 8.3 dB | 3.79 / 4.23 dB | 9.99 mA |

The figures are those of the CI run above (the `lna` configuration), and the plot is drawn from the same run by `make datasheet`. The current row is judged at tt alone. The drains' poles sit below 1 GHz, so the gain falls by 5.6 dB from 433.92 to 930 MHz, and the noise figure is worst at the band's top, where the followers' noise and the common-gate residue weigh more.

### Receiver

The receiver_noise bench combines the noise bench's two runs with the LNA in front, referred to the 50 ohm antenna source at the corner's temperature, so it is an estimate as the down-converter's is (design note "Receiver noise estimate").

| Corner | Receiver NF, LO 433.92 MHz | LO 915 MHz | LNA alone, in place | LNA gain, 433.92 MHz | LNA's share of the excess noise |
|---|---|---|---|---|---|
| tt | 5.68 dB | 8.71 dB | 3.00 dB | 27.8 dB | 37% |
| ss_cold | 4.63 dB | 6.97 dB | 2.70 dB | 28.6 dB | 45% |
| ff_hot | 7.16 dB | 11.06 dB | 3.28 dB | 26.7 dB | 27% |

The row judges the LO at 433.92 MHz. With the LO at 915 MHz the LNA gives 5.4 dB less gain and the estimate rises to 8.7 dB at tt, which no row judges. The whole chain's image rejection at tt, without mismatch, is 68.8 dB from a -50 dBm tone, against 70.5 dB for the down-converter alone. With the LO at 300 MHz a tone at 904 MHz reaches the wanted IF 39.1 dB below the wanted tone at 304 MHz, against 34.1 dB on the down-converter alone and a goal of 60 dB (`make harmonic`, design note "Third-harmonic response of the receiver"); that goal stands in `signoff/pending`.

### Drawn cells

| Cell | Area | DRC (KLayout, Magic) | LVS | Own row | Wiring extracted | Estimate it replaced |
|---|---|---|---|---|---|---|
| ppf | 202,500 um2 | clean | match | wrong-sequence rejection, 300 to 930 MHz: 46.7 dB worst (tt), at least 40 dB | 2526 fF | 710 fF of bottom-plate and wire loads |
| mixer_core | 1,104 um2 | clean | match | I/Q spread of the path on-resistance: 0.045% worst (tt), at most 0.25% | 323 fF | none inside the cell (the 280 fF between cells stays in the top cell) |

The filter's extracted wiring includes about 1.48 pF that Magic counts across the MIM capacitors (metal 4 over metal 3), equal on every phase, which lowers each pole by about 4%. Four planted faults, in five fault entries, are caught in the same run. The LNA's common-source load given the common-gate load's unit count (8 units in place of 24) takes its amplitude balance to -3.71 dB at ff_hot in high gain, and outside its 0.5 dB at every corner in both modes. The layout fault (one filter output routed long, about 23 fF more on R0) keeps LVS clean, and the filter's own row falls to 38.6 dB at tt. One filter resistor given the next stage's length in both the schematic and the layout script takes the same row to 30.7 dB, and in the whole down-converter it takes the model's RF error `erf_abs` to 0.028 at ss_cold and 0.023 or more at every corner, over its 0.02 (design note "Floor and model rows"). The CMFB's sense-pole capacitors tied to VSS in place of the outputs take the phase margin to 23.0 degrees (design note "Planted circuit faults"). The layouts are pictured in `doc/layout_ppf.png` and `doc/layout_mixer_core.png` (`make pictures`).

### Crossed corners

Each block's shortest bench was run once, outside CI, at twelve crossings of process, supply, temperature and passives (`make crossed`). Every row held at every crossing; the table and the one rule of the plan that missed (the LO gate rise, replaced by a check of the band end) are in the design note "Crossed corners".

### CPU time

CPU minutes of each bench, read from the run folders by `tools/run_minutes.py` as the time from each run's command file to its last file. Each run is one single-threaded ngspice process, or for the model bench its decks one after another. They come from a second `.ci/run` on a clean clone of the same commit, 040c4f2, in a fresh Python environment with an empty HOME and `CORES=2`, so that two runs shared the machine at a time, as on a two-core machine. It gave the same figures as the run above, to every digit, and took 54 minutes of wall time. The datasheet's simulations started beside its last twelve minutes at the lowest priority, so the model and conversion times are upper bounds. The run above, with eight runs at a time on the machine's eight cores, took 19 minutes of wall time, and its run folders add up to 117.1 CPU minutes, because eight runs at once slow each other. The whole-circuit transients of irr, psrr and conversion run with the KLU solver and a relative tolerance of 1e-3, psrr and conversion with a 40 ps ceiling on the step, and conversion with a truncation tolerance of 14 (design note "Cheaper whole-circuit transients").

| Bench | Runs | CPU minutes, 040c4f2, two at a time | ead8413, eight at a time | 16b4da9 |
|---|---|---|---|---|
| irr | 31 | 47.5 | 53.3 | 59.5 |
| psrr | 15 | 19.6 | 19.6 | 24.1 |
| model | 9 | 19.6 | 28.9 | 21.4 |
| conversion | 12 | 11.1 | 12.4 | 15.0 |
| receiver_irr | 1 | 2.4 | | |
| receiver_noise | 3 | 0.2 | | |
| current | 1 | 0.7 | 0.8 | 0.9 |
| stability | 6 | 0.5 | 0.6 | 0.4 |
| startup | 6 | 0.4 | 0.4 | 0.5 |
| lo_drive | 3 | 0.1 | 0.1 | 0.1 |
| noise | 3 | under 0.1 | 0.1 | under 0.1 |
| the six LNA benches (`signoff/lna.toml`) | 19 | 0.4 | | |
| rejection (`signoff/ppf.toml`) | 3 | 0.1 | | |
| ron (`signoff/mixer_core.toml`) | 3 | 0.2 | | |
| all | 115 | 102.7 | 116.2 | 122.0 |

The model bench fell from 28.9 to 19.6 CPU minutes because its `erf_abs` row now runs the held .ac alone, where it ran every block analysis at three corners. The receiver's third-harmonic response (`make harmonic`, two whole-chain transients, about 2 CPU minutes) runs outside CI to keep this margin. The fault entries rerun their rows at every corner: those of `signoff/arnquad.toml` took 14 s of wall time in the run above, `signoff/lna.toml`'s 4 s and `signoff/ppf.toml`'s a few seconds. `make linearity` (28 runs, about 30 CPU minutes) and `make model` (456 CPU minutes at commit ead8413, beside other runs) run outside CI.

## Running it

You need ngspice 45, xschem, Magic, Netgen, KLayout, Python 3 with NumPy, pytest and matplotlib (which `.ci/run` installs), the SKY130 PDK (sky130A) under `$PDK_ROOT`, and the `signoff` command, the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Run the image-rejection bench at the typical corner (it netlists the schematics and draws and extracts the two layouts first):

```
make irr
```

Run every test and sign off every configuration (this is what CI runs):

```
make test
```

`make` alone netlists the schematics into `build/schematic/`, and `make layout` draws the two layouts into `build/layout/` and merges the switch core's extracted fingers. While you work on one bench, `signoff sim signoff/arnquad.toml BENCH --corner tt --samples 0` runs it at one corner without its mismatch samples, and `--schematic` runs it on the schematics of the drawn cells.

`make model` runs the model's block analyses, never the whole-circuit transient: the band (300, 433.92, 600 and 930 MHz) at the three corners without mismatch, then `DRAWS` mismatch draws (200 by default) at 433.92 MHz at each corner of `MODEL_CORNERS`, where `DRAWS_tt`, `DRAWS_ss_cold` or `DRAWS_ff_hot` sets one corner's own count. It writes `doc/model/band.csv`, `draws.csv` and `summary.md`, failures included, with the commands that made them. A draw takes one to two CPU minutes. The filter's design aid prints the least wrong-sequence rejection and the most loss of an ideal RC filter wired as `ppf`:

```
PYTHONPATH=python python3 -m arnquad.model polyphase --r 200 320 510 820 --c 0.66e-12 0.72e-12 0.78e-12 0.84e-12 --load 10e-15 --from 300e6 --to 930e6
```

`make linearity` sweeps the linearity bench at tt and ss_cold with `-j 2` (28 whole-circuit transients, about 30 CPU minutes) and writes `doc/linearity/`. Its summary refuses a missing or failed run and any product less than 15 dB above the projection's floor.

`make harmonic` runs the receiver's third-harmonic response at tt (two whole-chain transients, about 2 CPU minutes) into `build/signoff/datasheet-harmonic`, with its record, because no row of CI judges it.

`make datasheet-runs` makes the simulations that the datasheet reads beside the whole sign-off runs, each in its default folder under `build/signoff/` with a `record.json` that holds its commit, whether the tree was clean, its exact command and its exit status. `make datasheet` then writes `doc/datasheet.md` and its plots from the runs that it names (it needs matplotlib).

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with the microcontroller's digital core |
| RFP, RFN | input | Differential RF, 300 to 930 MHz, AC-coupled on chip |
| LO0, LO90, LO180, LO270 | input | Four-phase LO, rail to rail, 25% duty cycle, LO90 a quarter period after LO0 |
| IREF | input | 10 uA reference current into the pin |
| IP, IN, QP, QN | output | Complex IF, common mode VCM (0.45 V at 1.8 V) |

Each LO pin is the gate of its driver's first inverter, about 170 fF of switched load, which an LO buffer drives with about 0.5 mW a pin at 915 MHz and 1.8 V, outside the supply current (design note "Load of the LO inputs"). No pin carries ESD protection, so Arnquad connects to on-chip nets only.

The wanted tone at LO + 4 MHz appears at +4 MHz in I + jQ, and the image at LO - 4 MHz at -4 MHz.

The LNA (`lna`) is a cell of its own, which you place in front of RFP and RFN:

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | As the down-converter's |
| RFIN | input | Single-ended RF from a 50 ohm antenna match, 300 to 930 MHz, AC-coupled on chip through 37 pF |
| OUTP, OUTN | output | Differential RF into RFP and RFN; OUTP is in phase with RFIN at low frequency |
| IREF | input | 10 uA reference current into the pin, its own |
| HG | input | Gain mode: high gain at VDD, about 18 dB less at VSS |

The LNA's benches drive RFIN from 50 ohm through an estimate of the pad and the kit's ESD diode pair (`rf_antenna` in `benches/instruments.spice`, about 240 fF), but the cell itself carries no ESD protection.

## Design

The leaf cells are xschem schematics in `schematic/`, each with the reason for every size beside the device. The amplifier (`netlist/tia.spice`) and the top cell (`netlist/arnquad.spice`) are hand-written SPICE above them. The top cell also holds the estimated wiring between the cells (`arnquad_wiring`), equal for each phase: 10 fF on each filter output, 20 fF on each follower-to-switch net, 30 fF on each LO phase and 20 fF on each amplifier input. The drawn cells carry only their own wiring, from extraction.

| Cell | Contents |
|---|---|
| ppf | 10 pF input coupling, four RC stages (200 to 820 ohm, 0.66 to 0.84 pF), 20 kohm bias resistors to VB; drawn by `layout/ppf.tcl` with four-fold rotational symmetry and dummy resistors |
| sf_buffer | nfet_01v8_lvt follower 36/0.15 at 1 mA, 200/0.5 sink on VBN over 150 ohm, 5 pF output coupling |
| mixer_core | 16 nfet_01v8 switches 20/0.15 at VCM; drawn by `layout/mixer_core.tcl` as a common-centroid row with dummies at both ends |
| lo_driver | Two inverters, a wide first-stage pull-up and a wide last-stage pull-down, so adjacent phases never overlap at the switch threshold |
| ota | pfet_01v8_lvt input pair 2800/1 on a 1.26 mA tail, NMOS loads 200/1 over 600 ohm on CMC with no folding current, 42/1 PMOS lifts from VBP with a 1/4 low-Vt keeper beside each, common-source PMOS-loaded output stage, 2.9 pF Miller capacitors with 680 ohm nulling resistors |
| cmfb | 2 x 50 kohm sense with 0.3 pF across each, degenerated lvt error pair that drives a quarter-load replica whose gate is CMC, so it can move the whole load current |
| tia_fb | 2 kohm and 4.0 pF feedback on each side, 20 pF shunt on each input |
| bias | Mirrors from IREF, VB from a copy of the follower, VBN from a degenerated 1:50 copy of the follower sink, VCM from a divider at VDD / 4 decoupled by 40 pF |
| lna | Noise-cancelling balun: 37 pF input coupling, cascoded common-gate stage of about 20 mS at 1.24 mA over 373 ohm to VSS for the match, cascoded common-source stage of about 86 mS at 5.8 mA sensing the same node through 20 pF; loads of 1.5 kohm and 500 ohm to VDD beside PMOS sources, each drain held at 0.6 VDD by its own slow common-mode loop; a deep n-well follower with its body on its source on each drain; in low gain a resistor, a MIM capacitor and an NMOS switch to VSS on each drain; balance trims of 680 and 77 fF (MIM) on the common-source side |

The benches in `benches/` are plain ngspice decks that load each block with its next stage: the RF comes from a 100 ohm differential source at -40 dBm, the LO from four 25% pulse trains with 60 ps edges through 50 ohm (LO90 and LO270 a further 2 degrees late), VDD through 1 ohm, and each output pair carries 1 pF to VSS on each side and 20 kohm across. The waveforms go to the extractors in `python/arnquad/`, which are product code with their tests in `tests/`.

| Bench | Configuration | What it runs | Figures |
|---|---|---|---|
| irr | arnquad | Whole circuit, LO at 433.92 MHz, wanted then image tone, 0.5 us window after 0.2 us | irr_db, irr_floor_db, floor_margin_db, gain_db, offset_mv |
| conversion | arnquad | Whole circuit, eight wanted-side tones from 2 to 30 MHz IF, LO frequency as a parameter | gain_db (4 MHz), bw_mhz |
| psrr | arnquad | Whole circuit, wanted tone and 10 mV of 1 MHz ripple on VDD, 1 us window | psrr_i_db, psrr_q_db, psrr_db (the worse) |
| current | arnquad | Whole circuit, LO at 915 MHz, average over 100 LO periods | idd_ma |
| stability | arnquad | Each amplifier with the mixer and followers, LO held in P0, both loops opened by double injection | each loop's margin and crossing, pm_deg, tail_margin_mv |
| startup | arnquad | Whole circuit, LO held: a 1 us supply ramp, then a run with the supply up and every output started at VDD, each timed from its start until every output stays within 20 mV of VCM's final value | settle_vcm_us, settle_us (the later of the two) |
| noise | arnquad | Two .noise runs: RF side at the LO frequency, one amplifier at 4 MHz (`fif` sets the IF) | nf_dsb_db (an estimate), nf_rf_db, noise_gain, amp_input_nv (the amplifier's own noise over its noise gain), input_noise_nv (the down-converter's noise in series with the source) |
| lo_drive | arnquad | Four drivers into the switch core and its wiring, LO at 930 MHz, switch threshold from a replica switch at the operating point | vth_sw_v, rise_ps, ontime_pct, gap_ps, lo_cin_ff, lo_power_uw |
| model | arnquad | Block analyses of one sample (.ac and .op with the LO held, drivers, two short eMIX transients), the model, then the irr deck on the same sample | irr_model_db, irr_transistor_db, irr_floor_db, irr_delta_db, floor_margin_db, erf_abs, product_share_pct, direct_share_pct, the complex errors |
| linearity | arnquad | Whole circuit, LO at 433.92 MHz, one tone at LO + 4 MHz or two at LO + 4 and LO + 5 MHz, swept by `make linearity` outside CI | gain_db, out_mv, the tones and third-order products |
| receiver_noise | arnquad | The noise bench's two .noise runs with the LNA in high gain in front, fed from 50 ohm through `rf_antenna`, LO at 433.92 and 915 MHz, referred to the 50 ohm source | nf_db (an estimate), nf_rf_db, nf_lna_db, lna_share_pct (the LNA's part of the excess noise), lna_gain_db, nf_915_db, nf_lna_915_db, lna_gain_915_db |
| receiver_irr | arnquad | Whole receiver, LNA in high gain, LO at 433.92 MHz, wanted then image tone at -50 dBm from 50 ohm, 0.5 us window after 0.1 us | as irr |
| receiver_h3 | arnquad | Whole receiver, LNA in high gain, LO at 300 MHz, the wanted tone at 304 MHz then a tone at 904 MHz, read at +4 MHz, run by `make harmonic` outside CI | h3_db, h3_floor_db, h3_floor_margin_db |
| lna_ac | lna | LNA from `rf_antenna` into the down-converter's input (the extracted filter with a follower's gate on each output), .ac over 300 to 930 MHz in either mode (`hg`) | s11_db, gain_db (433.92 MHz), gain_300_db, gain_930_db, bal_db, bal_phase_deg, gain_need_db, receiver_margin_db |
| lna_noise | lna | The same in high gain, .noise over 300 to 930 MHz, a 50 ohm source at 290 K | nf_db (worst of band), nf_300_db, nf_434_db, nf_930_db |
| lna_step | lna | .op and .ac in both modes | step_db, step_dc_mv (the drains' DC change), dp_v, dn_v, idd_ma (the larger mode), source_margin_mv |
| lna_iip3 | lna | Two tones at 430 and 440 MHz into the down-converter's input, both modes, each follower's least current | iip3_dbm (low gain), iip3_hg_dbm, im3_420_dbc, im3_450_dbc, follower_min_lg_ma, follower_min_hg_ma |
| lna_stability | lna | Each common-mode loop opened at its test source, both modes | each loop's margin and crossing, pm_deg (the worst) |
| lna_startup | lna | A 1 us supply ramp | settle_us |
| rejection | ppf | The extracted filter from the 100 ohm source, each output loaded by a follower's gate, .ac over 300 to 930 MHz | rejection_db |
| ron | mixer_core | The extracted switch core with each phase held in turn, channel at VCM, wire resistance extracted | path_spread_pct, ron_max_ohm |

The irr bench prints the floor of its own projection, taken from the empty frequency bins beside +4 MHz, and a rejection counts as measured only where it sits at least 10 dB below its floor, which the project rows on `floor_margin_db` enforce. `offset_mv` is the larger DC of I and Q over the same window; the project holds it to 40 mV, a tenth of the differential range that the outputs share with the complex IF filter that follows.

## Open items

What is not built or not met yet stands in `signoff/pending`, which CI prints at the end of every run:

- The LNA's noise figure, 3.43 dB at tt and 4.23 dB at ff_hot against 3 and 3.5 dB, after twenty-seven recorded attempts within its 10 mA and its S11 row (design note "LNA noise figure above its rows").
- The LNA's gain at ff_hot, 1.2 dB under what the receiver's 7.5 dB was budgeted to need there, a stretch row. The receiver row itself holds at ff_hot.
- The down-converter's stretch noise row (20 dB), missed after three recorded attempts and eight more with the new first stage; the project's own budget (24 dB at tt, 25 dB at every corner) gates CI.
- The receiver's third-harmonic response, 39.1 dB against a goal of 60 dB, which no row gates.

The LNA's common-mode loops are opened for the stability bench at test sources inside the cell (a 0 V source and a 0 A source on each loop), which must leave the cell before it is drawn. The design notes in `doc/notes/` record each design failure with its cause and fix, and `doc/design_review.rst` holds the review findings with the runs that cover them. The datasheet is `doc/datasheet.md`, generated by `make datasheet` from the CI run above, the runs it names, `doc/model/` and `doc/linearity/`.
