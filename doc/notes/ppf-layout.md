# Polyphase filter layout

The filter is drawn by `layout/ppf.tcl`, which you build with `make build/layout/ppf.gds`. Every device comes from the kit's Magic generators, and the wiring is plain boxes of metal. The cell is 450 um square (202,500 um2).

## Floorplan

The input capacitors sit in the centre, and the four RC stages form square rings around them. Stage n has its four resistors at the middles of its ring's sides and its four MIMs at the ring's corners. The node between stage n and stage n + 1 is one side of the square between the two rings. It runs on metal 3 from the top-plate tap of one corner MIM, past the two resistors, into the next ring's corner. There it becomes the bottom plate of the next stage's MIM. No two filter nodes cross.

| Boundary | Half-size (um) | Nets on it |
|---|---|---|
| b0 | 61 | in_p (right and top sides), in_n (left and bottom) |
| b1 | 87 | s1_0, s1_90, s1_180, s1_270 |
| b2 | 113 | s2_* |
| b3 | 139 | s3_* |
| b4 | 165 | R0, R90, R180, R270 |
| b5 | 219 | VB, a closed ring |

The 20 kohm bias resistors run from the middle of each output side out to the VB ring. The input capacitors are two arrays of 4 x 2 units of 24.85 um, one for RFP above the centre and one for RFN below it. RFP and RFN leave on metal 5, 12.5 um beside the vertical axis, so they pass over no resistor.

## Symmetry

The script draws one quarter (phase 0, the right side) and places it four times, turned by 90 degrees each time about the centre. Every phase therefore has the same resistors, MIMs, wire lengths and neighbours. Every MIM has its top plate on the node that its stage drives and its bottom plate (metal 3) on the node before it, and all of them are turned with their quarter. Only the input is two-fold. It has the RFP half and the RFN half turned by 180 degrees, because RFP feeds phases 0 and 90 and RFN feeds phases 180 and 270.

The extracted netlist shows what this leaves unequal. Every s and R node has the same capacitance to VSS and across its MIM to within 0.01 fF. The exceptions are all below 0.5 fF:

| Coupling | Phases 0 and 180 | Phases 90 and 270 |
|---|---|---|
| RF line over the arcs (RFP to s*_90, RFN to s*_270) | none | 0.24 fF per node |
| in_p or in_n to s1 across C1 | 29.69 fF | 30.10 fF |
| s1 to the other input (in_p to s1_0, in_n to s1_180) | 0.39 fF | none |

The 20 fF that the planted fault adds to one output costs about 8 dB of rejection, so these differences are far too small to move the figure.

## Dummy resistors

Each resistor is drawn as a row of three with the kit's generator (`nx 3`), inside one guard ring. The middle device is the filter's resistor. Both heads of each outer dummy are joined to the guard ring on local interconnect, so all three of its terminals are on VSS. LVS drops them as shorted dummies. The guard rings tap the substrate, and each quarter brings its bias-resistor ring out beyond the VB ring to a metal 1 pad labelled VSS.

## Ports

Every port is labelled in the top cell.

| Port | Layer | Where |
|---|---|---|
| RFP, RFN | metal 5 | top and bottom edges |
| R0, R90, R180, R270 | metal 3 | middle of the right, top, left and bottom output sides |
| VB | metal 3 | VB ring, right side |
| VSS | metal 1 | four pads beyond the VB ring, on the axes |

## Extracted wiring

The schematic no longer holds the estimated bottom-plate and wire capacitors (710 fF in all), because the extraction supplies them. `signoff run signoff/ppf.toml -j 2` reports `ppf.wiring_fF` = 2526.4 fF.

| Net | Estimate removed, to VSS (fF) | Extracted, to VSS (fF) |
|---|---|---|
| RFP, RFN, each | 200 | 100.6 |
| in_p, in_n, each | 31.4 | 55.3 |
| s1_*, each | 19.4 | 33.3 |
| s2_*, each | 20.6 | 38.4 |
| s3_*, each | 21.8 | 43.5 |
| R0 to R270, each | none (the 10 fF estimate of the wire to each follower stays in `arnquad_wiring`) | 22.0 |
| VB | none | 177.0 |
| Total | 710 | 1037.4 |

Of the rest, 1479.5 fF lies across the MIMs (470.6 fF across each input array, 30 to 37.5 fF across each stage MIM) and 9.4 fF is coupling between other nets. The capacitance across the MIMs is Magic's metal 4 over metal 3 inside each MIM, about 0.09 fF/um2, counted in addition to the kit's MIM model. In silicon the MIM's own top plate lies between those two metals, so this is very likely an overcount. It is the same on every phase and lowers each stage's pole by about 4%. The filter still meets its row with it.

## Sequence rejection

The rejection bench `benches/ppf_rejection.sp` drives RFP and RFN from the 100 ohm differential source of the benches. It loads each output with a follower made of kit devices: the nfet_01v8_lvt of 36/0.15 um (6 fingers) at 1 mA, its 5 pF coupling MIM, and one closed nfet_01v8 switch of 20/0.15 um into an amplifier input held at 0.45 V. The figure is the worst ratio of the wanted sequence to the other one over 300 to 930 MHz, in steps of 5 MHz.

The wanted sequence is the one in which R90 leads R0 by 90 degrees. The mixer connects IP to R0, R270, R180 and R90 in the phases P0 to P270, so only that sequence is converted to +IF, as the Signal convention section of the architecture requires. The bench prints the phase of R90 over R0 at 433.92 MHz as `r90_lead_deg`, and it was 89.8 degrees at tt.

The extracted and fault columns come from `signoff run signoff/ppf.toml -j 2` (SIGNOFF PASS), the schematic column from `signoff sim signoff/ppf.toml rejection --schematic` at each corner. The row's limit is 40 dB.

| Corner | Schematic (`signoff sim --schematic`) | Extracted layout | With the long-output fault |
|---|---|---|---|
| tt | 46.84 dB | 46.74 dB | 38.60 dB |
| ss_cold | 46.79 dB | 46.85 dB | 39.22 dB |
| ff_hot | 46.90 dB | 46.94 dB | 40.30 dB |

The fault (`tests/faults/ppf_long_output.patch`) runs R0 up its side and out to the top-right corner, which adds 22.8 fF to R0 alone. LVS still matches, and the row fails at tt and ss_cold.

Not checked here: wire resistance (the extraction is capacitance only), mismatch, antenna rules and density.
