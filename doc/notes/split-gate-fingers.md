# Switch fingers with open gates

After the switch cell was placed in every slot, LVS found 32 device groups in the layout against 16 in the schematic. In every switch, the two fingers contacted above the channel had a gate net of their own.

**Cause.** At L = 0.15 um the generator has no room for a row of gate contacts, so it contacts the fingers alternately above and below the channel. The gate strap reached only the lower bar.

**Fix.** The gate strap runs from the LO field up to the upper gate bar, so it joins both bars. LVS then matched 16 devices and 13 ports.
