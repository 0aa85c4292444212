# LNA output balance over the corners

Trimmed at tt, the outputs moved apart by up to 1.4 dB at ss_cold and ff_hot, against a row of 0.5 dB, and the phase error spread over 5.7 degrees across the band.

**Cause.** Three effects of 0.3 to 0.5 dB each. The low-Vt PMOS feeds at L 0.5 um moved by up to 17% with their drain voltage, and the common-gate feed sees a much smaller drain voltage than the common-source one, so the two stage currents did not track. The common-gate device at L 0.25 um had another current density and length than the common-source device, so its gm moved differently with temperature. The uncascoded common-gate drain had an output resistance that the cascoded common-source drain did not, and that resistance moves with the corner.

**Fix.** The feeds are regular PMOS at L 2 um and 0.25 uA/um. Both stages are cascoded, with 5 um fingers near one current density, so each load ratio holds at every corner. The common-source load (23 units) and the common-source shunt for low gain (30 units) are set separately, because in low gain the shunts swamp what does not scale. 600 fF on the common-source cascode node brings its pole toward the common-gate path's, which halves the curvature of the phase error (3.9 degrees over the band at tt, against 6.3 without it), and 65 fF on DN centres it. The worst amplitude is now -0.34 dB and the worst phase 2.2 degrees, in both modes at every corner.
