# Switch core netlist with merged fingers

Magic extracts each of the sixteen switches as its four 5 um fingers, and the eight edge dummies as devices with every terminal on VSS. The whole-circuit transients then evaluate 72 switch devices where the schematic has 16, and the irr and psrr runs with mismatch took most of CI's time.

**Fix.** `make layout` now runs `tools/merge_fingers.py` on Magic's extraction of the switch core. It merges the fingers of each switch into one device with `nf=4` and the summed width, diffusion areas and perimeters, drops the dummies tied to VSS on all four terminals, and keeps every extracted capacitor. The models configuration names the result with the cell's `extracted` key, so signoff compares it with the schematic (netgen matches it uniquely) before any bench simulates it. The mismatch of one `nf=4` device follows its whole area, as the four fingers' average does.

**Check.** The irr bench at tt without mismatch (`signoff sim signoff/arnquad.toml irr --corner tt --samples 0`, with `--schematic` for the first line), the three runs side by side on eight cores:

| Switch core netlist | irr_db | irr_floor_db | gain_db | offset_mv | CPU |
|---|---|---|---|---|---|
| Schematic (`--schematic`) | 95.98 dB | 103.75 dB | 14.725 dB | 0.0001 mV | 4.6 min |
| Magic's extraction, fingers apart | 71.02 dB | 99.60 dB | 14.502 dB | 6.20 mV | 7.6 min |
| Fingers merged | 70.86 dB | 100.00 dB | 14.502 dB | 6.21 mV | 5.2 min |

The merged netlist moves the rejection by 0.16 dB and nothing else visibly, and takes 31% less CPU. The drawn core's 25 dB drop in rejection against the schematic, and its 6 mV of output offset, come from the extracted capacitances, which the merge keeps.
