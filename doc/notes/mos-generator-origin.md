# Magic MOS generator draws at the cell origin

The first layout script of the switch core called `sky130::sky130_fd_pr__nfet_01v8_draw` once for each slot after moving the box, and LVS found 4 fingers instead of 72.

**Cause.** The generator sets the box to the origin (`box values 0 0 0 0`) before it draws, so every call painted the same device over the first one. It is written to fill a cell of its own, which the generator menu then places.

**Fix.** The script draws the device once into a cell of its own (`mixer_core_nfet`) and places that cell in every slot with `getcell ... child 0 0`. LVS flattens the layout, so the hierarchy changes nothing else.
