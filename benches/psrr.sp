Arnquad rejection of 1 MHz supply ripple

.include ../netlist/arnquad.spice
.include instruments.spice

* Wanted tone with 10 mV of 1 MHz ripple on the supply, one ripple period in the window
.param flo=433.92e6 fif=4e6 vrf=8.944m ripple=10m fripple=1e6 settle=0.2u window=1u
.csparam fif={fif}
.csparam fripple={fripple}
.csparam settle={settle}
.csparam window={window}
.csparam half_source={vrf/2}

* Supply with ripple through 1 ohm, reference current into IREF
vsup supply 0 dc {vdd} sin({vdd} {ripple} {fripple})
rsup supply vdd 1
iref vdd iref 10u

* Signal and LO
xwanted 0 srcp 0 srcn tone freq={flo+fif} amp={vrf}
xport srcp srcn rfp rfn rf_port
xlo lo0 lo90 lo180 lo270 lo_source flo={flo} level={vdd}

xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 iref ip in qp qn arnquad
xloadi ip in if_load
xloadq qp qn if_load

* KLU, a relative tolerance of 1e-3 (over the configuration's 1e-4) and a 40 ps ceiling on the step
* cut the time points by 45% and moved the rejection by 0.2 dB, either channel's by 0.44 dB at most.
* A truncation tolerance of 14 (trtol, default 7) was tried and left out, because it moved the
* rejection by 0.43 dB at tt and 2.0 dB at ss_cold sample 5.
.option klu reltol=1e-3
.tran 10p {settle+window} 0 40p

.control
save ip in qp qn vdd
run
let ichan = v(ip) - v(in)
let qchan = v(qp) - v(qn)
let supply = v(vdd)
wrdata psrr.dat ichan qchan supply

* Leave the tones, window and source for the extractor
echo "if_hz $&fif" > psrr.txt
echo "ripple_hz $&fripple" >> psrr.txt
echo "settle_s $&settle" >> psrr.txt
echo "window_s $&window" >> psrr.txt
echo "half_source_v $&half_source" >> psrr.txt
.endc
.end
