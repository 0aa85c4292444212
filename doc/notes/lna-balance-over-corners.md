# LNA output balance over the corners

Trimmed at tt, the outputs moved apart by up to 1.4 dB at ss_cold and ff_hot, against a row of 0.5 dB, and the phase error spread over 5.7 degrees across the band.

**Cause.** Three effects of 0.3 to 0.5 dB each. The low-Vt PMOS feeds at L 0.5 um moved by up to 17% with their drain voltage, and the common-gate feed sees a much smaller drain voltage than the common-source one, so the two stage currents did not track. The common-gate device at L 0.25 um had another current density and length than the common-source device, so its gm moved differently with temperature. The uncascoded common-gate drain had an output resistance that the cascoded common-source drain did not, and that resistance moves with the corner.

**Fix.** The feeds are regular PMOS at L 2 um and 0.25 uA/um. Both stages are cascoded, with 5 um fingers near one current density, so each load ratio holds at every corner. The common-source load (23 units) and the common-source shunt for low gain (30 units) are set separately, because in low gain the shunts swamp what does not scale. A capacitor on the common-source cascode node brings its pole toward the common-gate path's, which halves the curvature of the phase error (3.9 degrees over the band at tt with 600 fF, against 6.3 without it), and a smaller one on DN centres it. Both are MIM capacitors with their bottom plates on VSS, 680 fF and 77 fF in the current design. Because the MIM moves by 11% over the corners while the drains' own capacitance does not, they are centred between ff_hot and ss_cold, and every change to the stages' currents or the drains' capacitance is followed by a retrim. The worst amplitude is now -0.46 dB and the phase error spans -2.77 to 2.94 degrees, in both modes at every corner.
