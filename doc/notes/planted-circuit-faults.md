# Planted circuit faults

Two planted faults check that the sign-off rows can see a wrong circuit, and not only a wrong layout. Each is a patch in `tests/faults/` that signoff applies with `patch -p1` to a throw-away copy of the project and its build. The copy is rebuilt with the entry's `build` command, and the named row must fail there while it passes on the clean tree. Both faults aim at short rows without mismatch samples, because a fault reruns its row at every corner.

| Fault | Configuration | Patch | Rebuilt in the copy | Caught by |
|---|---|---|---|---|
| `stage_resistor` | `signoff/ppf.toml` | `tests/faults/ppf_stage_resistor.patch` | `build/schematic/ppf.spice`, `build/layout/ppf.gds` | `spec:ppf_rejection` |
| `cmfb_sense_caps_grounded` | `signoff/arnquad.toml` | `tests/faults/cmfb_sense_caps_grounded.patch` | `build/schematic/cmfb.spice` | `spec:phase_margin` |

The layout fault `long_output` in `signoff/ppf.toml` is described in the design note "Polyphase filter layout".

## Filter stage resistor

The stage 3 resistor of the 0 phase (R3_0, from s2_0 to s3_0) is given stage 2's length, 4.37 um in place of 7.72 um, so it is about 320 ohm where the other three phases of stage 3 have 510 ohm. The patch changes `schematic/ppf.sch` and `layout/ppf.tcl` alike, so LVS and DRC stay clean in the copy. A patch to the schematic alone fails LVS instead (`XR3_0 is res_high_po W=5.73 L=7.72 in the schematic and W=5.73 L=4.37 in the layout`).

The figure is the worst wrong-sequence rejection of the extracted filter over 300 to 930 MHz, with a follower on every output. The limit is 40 dB.

| Corner | Clean | With the fault |
|---|---|---|
| tt | 46.74 dB | 30.80 dB |
| ss_cold | 46.85 dB | 30.66 dB |
| ff_hot | 46.94 dB | 32.96 dB |

The fault moves the model's RF error, which the model bench takes from the filter outputs at the image frequency. Run at tt without mismatch and without the whole-circuit transient (`signoff sim signoff/arnquad.toml model --corner tt --samples 0 --at whole=0`, in a copy with the patch applied and rebuilt):

| | eRF | Model image rejection |
|---|---|---|
| Clean | -0.004% gain, -0.21 deg | 71.5 dB |
| With the fault | -1.18% gain, +1.19 deg | 74.3 dB |

The RF error grows about sixfold, but the model's rejection moves by only 2.8 dB, and upward, because the product term eRF eLO / 2 is still smaller than the direct term eMIX and adds to it at an angle.

The whole circuit's image rejection is not the row for this fault. The filter's sequence error enters it only through its product with the mixer's quadrature error, so the filter's own row is the one that moves.

### Smaller slips that the row misses

Other elements of the 0 phase quarter were tried with a neighbouring stage's size, on the extracted layout. This fault is the smallest change that fails the row at every corner with margin. A MIM off by one stage (7 to 9% of its capacitance) mostly passes, so you should not expect the row to catch a single capacitor that is slightly off.

| Slip (0 phase quarter of the layout) | Change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| R1_0 given stage 2's length | +60% | 49.2 dB | 41.9 dB | 48.2 dB |
| R2_0 given stage 1's length | -38% | 42.1 dB | 37.4 dB | 42.8 dB |
| R2_0 given stage 3's length | +59% | 36.8 dB | 36.9 dB | 40.4 dB |
| R3_0 given stage 2's length (this fault) | -37% | 30.8 dB | 30.7 dB | 33.0 dB |
| R3_0 given stage 4's length | +61% | 35.0 dB | 32.7 dB | 34.9 dB |
| R4_0 given stage 3's length | -38% | 23.7 dB | 23.8 dB | 23.7 dB |
| C1_90 given stage 2's side | +9% | 47.2 dB | 47.3 dB | 47.0 dB |
| C2_90 given stage 1's side | -8% | 44.5 dB | 44.6 dB | 46.9 dB |
| C2_90 given stage 3's side | +8% | 48.0 dB | 48.8 dB | 47.0 dB |
| C3_90 given stage 2's side | -8% | 45.0 dB | 45.1 dB | 45.0 dB |
| C3_90 given stage 4's side | +8% | 41.6 dB | 41.6 dB | 45.7 dB |
| C4_90 given stage 3's side | -7% | 38.6 dB | 41.4 dB | 38.2 dB |

## CMFB sense capacitors grounded

The two capacitors that cancel the common-mode sense pole in `schematic/cmfb.sch` (CSP and CSN, 0.3 pF each) have their bottom plates tied to VSS, as a decoupling capacitor would be, in place of OUTP and OUTN. They then load the sense node CMS with 0.6 pF to ground behind the 25 kohm of the two sense resistors. That puts a pole near 10 MHz, below the common-mode crossing of 20 to 34 MHz, in place of the zero that cancelled the sense pole.

The figure is the worst phase margin of the four loops (differential and common mode of the I and Q amplifiers) in the stability bench. The limit is 55 degrees.

| Corner | Temperature | Clean | With the fault | Clean, new first stage | With the fault, new first stage |
|---|---|---|---|---|---|
| tt | -40 C | 72.8 deg | 26.2 deg | 86.8 deg | 30.5 deg |
| tt | 85 C | 69.3 deg | 25.9 deg | 76.2 deg | 26.2 deg |
| ss_cold | -40 C | 76.6 deg | 27.6 deg | 92.8 deg | 33.3 deg |
| ss_cold | 85 C | 73.9 deg | 27.8 deg | 81.2 deg | 29.4 deg |
| ff_hot | -40 C | 67.4 deg | 23.5 deg | 78.3 deg | 25.7 deg |
| ff_hot | 85 C | 61.9 deg | 23.0 deg | 68.2 deg | 21.2 deg |

Only the common-mode loops lose margin. The differential loops stay within 1 degree of their clean values. The last two columns are the CI run at commit ead8413, after the folded cascode was replaced by a PMOS pair on NMOS loads (design note "Amplifier noise at 4 MHz"), and the fault is caught at every point as before.

### Slips that were not kept

- RSN tied to OUTP, so both sense resistors are on one output. The stability bench injects a pure common-mode signal at the control node and a pure differential one at the outputs, so with matched halves neither loop gain changes. The worst margin moved by less than 0.05 degrees, and the startup bench still settled in 0.79 us at tt, so neither row caught it.
- RDEG at a tenth of its length (about 1.4 kohm in place of 14 kohm). It fails the row at five of the six points, down to 38.6 degrees at ff_hot, 85 C, but leaves 55.1 degrees at ss_cold, -40 C.

## Running the faults

Run the fault checks from the top of the project. With `-v`, each prints one line for every fault with the figure that caught it.

```
signoff run signoff/ppf.toml --only faults -j 2 -v
signoff run signoff/arnquad.toml --only faults -j 2 -v
```

The filter's check takes seconds. The amplifier check also runs the whole specification once on the clean tree as its reference, including the mismatch rows, so start it in the background.

To try a patch by hand, copy the project without `build`, apply the patch there, rebuild and run the one bench:

```
rsync -a --exclude build ./ /tmp/copy/
cd /tmp/copy
patch -p1 < tests/faults/ppf_stage_resistor.patch
make netlist layout
signoff sim signoff/ppf.toml rejection --corner tt,ss_cold,ff_hot
```

For the CMFB fault, apply `tests/faults/cmfb_sense_caps_grounded.patch` and run `signoff sim signoff/arnquad.toml stability --corner tt,ss_cold,ff_hot`.
