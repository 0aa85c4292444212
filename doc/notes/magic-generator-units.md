# Kit generators drawing wrong sizes

The first trial of the layout script called `sky130::sky130_fd_pr__res_high_po_5p73_draw` after `units microns`. A row of three 5.73 um resistors came out as one device 6.75 um wide, and Magic printed "Mcon width must be at least 0.17um" for every contact.

**Cause.** The kit's `_draw` procedures compute in Magic's internal units and set `snap internal` themselves, so a script that has switched the units to microns feeds them scaled values.

**Fix.** `layout/ppf.tcl` switches to `units internal` around each generator call and back to microns for its own boxes. The extracted devices were checked against the schematic sizes with `signoff extract signoff/ppf.toml ppf`, which matches.
