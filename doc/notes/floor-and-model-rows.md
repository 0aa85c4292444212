# Floor and model rows

Four project rows in `signoff/arnquad.toml` keep the transient figures and the model honest. Two hold each image-rejection figure at least 10 dB below the floor of its own projection, one holds the model bench's floors 20 dB away, and one holds the RF quadrature error that the model takes from the filter. A planted filter fault now fails a figure of the model as well as the filter's own row.

| Row | Figure | Limit | Points | Runs it adds |
|---|---|---|---|---|
| `irr_floor_margin_typical` | `irr.floor_margin_db` | at least 10 dB | tt, no mismatch | none (those of `irr_typical`) |
| `irr_floor_margin` | `irr.floor_margin_db` | at least 10 dB | 10 samples at tt, ss_cold and ff_hot | none (those of `irr_mismatch`) |
| `model_floor_margin` | `model.floor_margin_db` | at least 20 dB | 2 samples at tt, ss_cold and ff_hot | none (those of `model_agreement`) |
| `erf_abs` | `model.erf_abs` | at most 0.02 | every corner, no mismatch, `whole = 0` | 3 block-only model runs |

The irr bench prints `floor_margin_db` as its printed floor less its printed figure (irr_floor_db less irr_db of the worst pair). The model bench prints the lesser of two margins: the mixer transients' floor less the model's figure (mix_floor_db less irr_model_db) and, where the whole circuit ran, its floor less the transistors' figure (irr_floor_db less irr_transistor_db). Without the whole-circuit run it prints the first alone and says so.

`erf_abs` is |eRF|, the magnitude of the quadrature error of the four filter outputs at the image frequency of a 433.92 MHz LO, from the .ac with the LO held. A sequence rejection of 40 dB, the filter's own limit, is an error of 2 x 10^(-40/20) = 0.02. The row runs the block analyses alone (`at = {whole = [0]}`), so each of its runs costs about one CPU minute and none runs the whole-circuit transient.

## The terms of the model

The model bench also prints each term's share of the model's leak, beside the figure:

- `product_share_pct` is 100 |eRF eLO / 2| / |eRF eLO / 2 + eMIX|.
- `direct_share_pct` is 100 |eMIX| / |eRF eLO / 2 + eMIX|.

The terms add as vectors, so the two shares need not sum to 100. With mismatch the direct term eMIX carries nearly all of the leak. eMIX is a short transient of the followers, switches, drivers and amplifiers, so `model_agreement` mostly compares that transient with the whole circuit, and checks the product term only where it is large. The shares over the committed draws at 433.92 MHz, computed from the three errors of each line of `doc/model/draws.csv` with `model.term_shares` (a one-off script, not in the project):

| Corner | Draws | Product term, median (range) | Direct term, median (range) | Draws with a product share over 10% |
|---|---|---|---|---|
| tt | 200 | 1.50% (0.19 to 42.09) | 99.67% (78.31 to 106.66) | 4 |
| ss_cold | 200 | 2.12% (0.37 to 27.49) | 99.43% (85.49 to 109.92) | 9 |
| ff_hot | 200 | 1.75% (0.33 to 59.46) | 100.47% (51.91 to 126.82) | 9 |

The product term is large only on draws whose eMIX happens to be small. The 22 draws with a product share over 10% have a median |eMIX| of 4.5e-4, against 4.6e-3 for the rest, and every one of them gives 65 dB or more. Without mismatch it is 12 to 19% of the leak (table below). `make model` now writes both shares into `draws.csv` and a median and range a corner into `summary.md`, computed from the same three errors, so the committed `doc/model/` is read as it is. A result that holds no eRF, eLO or eMIX is counted as not recorded. Because `erf_abs` runs without samples, `make model` now also makes one plain run in each draws folder, and the summary leaves out every run without a mismatch seed and says how many.

## Figures on single runs

Every run below used the extracted filter and switch core, on the tree as it stood with `benches/irr.sp` as committed.

Image rejection at tt without mismatch (`signoff sim signoff/arnquad.toml irr --corner tt --samples 0 --out build/rows/irr-tt`, 3.4 CPU minutes):

| irr_db | irr_floor_db | floor_margin_db | `irr_typical` | `irr_floor_margin_typical` |
|---|---|---|---|---|
| 70.863 dB | 100.001 dB | 29.138 dB | met | met |

The same bench on the first two mismatch samples at tt, which judges `irr_floor_margin` there (`signoff sim signoff/arnquad.toml irr --corner tt --samples 2 -j 2 --out build/rows/irr-s2`, 9.3 CPU minutes with the plain run). The other 28 points of the row, and ss_cold and ff_hot, were not run here.

| Sample | irr_db | irr_floor_db | floor_margin_db |
|---|---|---|---|
| 1 | 52.067 dB | 96.032 dB | 43.965 dB |
| 2 | 61.319 dB | 97.420 dB | 36.101 dB |

The model bench with the whole circuit on the first two mismatch samples at tt (`signoff sim signoff/arnquad.toml model --corner tt --samples 2 -j 2 --out build/rows/model-s2`, 10.4 CPU minutes with the plain run of `erf_abs`). `signoff sim` takes no single sample (`--samples` is 0, or 2 or more), so two were run.

| Sample | Model | Transistors | Delta | Mixer floor | Whole-circuit floor | floor_margin_db | Product share | Direct share | erf_abs |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 52.361 dB | 52.067 dB | +0.294 dB | 89.836 dB | 96.032 dB | 37.476 dB | 1.73% | 98.42% | 0.00487 |
| 2 | 61.277 dB | 61.319 dB | -0.042 dB | 90.950 dB | 97.420 dB | 29.673 dB | 2.79% | 99.08% | 0.00281 |

Both samples met `model_agreement` and `model_floor_margin`. The other corners were not run here. The committed draws with the same seeds give mixer margins of 30.8 and 27.8 dB at ss_cold and 36.7 and 24.2 dB at ff_hot, and the whole-circuit floors of the last CI run leave 27.7 dB or more, so `model_floor_margin` is expected to hold there by about 4 dB at its nearest (ff_hot, sample 2).

## The filter fault

`tests/faults/ppf_stage_resistor.patch` gives R3_0 stage 2's length in the schematic and the layout alike (design note "Planted circuit faults"). Its second entry, in `signoff/arnquad.toml`, fails `spec:erf_abs`. The figures come from the model bench without the whole circuit (`signoff sim signoff/arnquad.toml model --corner CORNER --samples 0 --at whole=0`), clean in `build/rows/model-CORNER` and with the fault in a copy of the project without `build/`, patched with `patch -p1` and rebuilt with `make netlist layout`:

| Corner | erf_abs, clean | erf_abs, with the fault | Model, clean | Model, with the fault | Product share, clean | Product share, with the fault |
|---|---|---|---|---|---|---|
| tt | 0.00368 | 0.02386 | 71.52 dB | 74.31 dB | 11.8% | 105.5% |
| ss_cold | 0.00537 | 0.02814 | 71.09 dB | 73.42 dB | 16.6% | 114.1% |
| ff_hot | 0.00473 | 0.02337 | 73.43 dB | 75.63 dB | 18.9% | 120.0% |

The fault takes `erf_abs` over its limit at every corner, by 17% at tt and ff_hot and 41% at ss_cold, so a smaller slip of the filter can pass it. The model's own figure rises by 2.2 to 2.8 dB, because the larger product term partly cancels eMIX, so the model's rejection alone would not show the fault. The whole circuit was not run with the fault.

In a full run the fault's entry rebuilds the filter's netlist and layout in the copy (0.7 s) and runs the `erf_abs` row alone, three block-only model runs with the filter extracted again in the copy. Each such run took 64 to 67 CPU seconds by hand, extraction included, so the entry costs about 3.3 CPU minutes, with no whole-circuit transient. Its clean reference is the full run's own `spec` check, so it adds nothing there.

## Run count

The sign-off runs each pair of bench and point once, where a point is a corner, a row's `at` values and a sample, and N samples take the same seeds in every row. The whole CI run at commit 16b4da9 (`.ci/run` on a clean clone, run folders counted by `tools/run_minutes.py build/signoff/arnquad`) made these runs, against the run at 538ac3b:

| Bench | Runs at 538ac3b | Runs at 16b4da9 |
|---|---|---|
| irr | 31 | 31 |
| model | 6 | 9 |
| every bench | 83 | 86 |

Both irr rows take exactly the points of `irr_typical` and `irr_mismatch`, and `model_floor_margin` those of `model_agreement`. `erf_abs` adds one block-only run at each corner (60 to 67 CPU s each in that run). The fault entry took 68 s of wall time together with the CMFB fault, and caught the filter fault with `erf_abs` at 0.0234 to 0.0281.

