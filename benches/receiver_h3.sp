Arnquad receiver third-harmonic response at LO 300 MHz, LNA in high gain

.include ../netlist/arnquad.spice
.include instruments.spice

* Wanted tone at LO + 4 MHz, then a tone at 3 LO + 4 MHz, -50 dBm available each from 50 ohm
* The level is receiver_irr's, 20 dB or more below the down-converter's compression.
.param vrf=2m
.param flo=300e6 fif=4e6 settle=0.1u window=0.5u
.param wanted=1 harmonic=0
.csparam fif={fif}
.csparam settle={settle}
.csparam window={window}

* Supply through 1 ohm, a reference current into each IREF
vsup supply 0 {vdd}
rsup supply vdd 1
iref vdd iref 10u
ireflna vdd iref_lna 10u

* Antenna source, one tone at a time
vwanted src0 0 sin(0 {wanted*vrf} {flo+fif})
vharmonic src src0 sin(0 {harmonic*vrf} {3*flo+fif})
xant src rfin vdd 0 rf_antenna

* LNA in high gain into the down-converter
xlna vdd 0 rfin rfp rfn iref_lna vdd lna
xlo lo0 lo90 lo180 lo270 lo_source flo={flo} level={vdd}
xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 iref ip in qp qn arnquad
xloadi ip in if_load
xloadq qp qn if_load

* The irr bench's solver settings, with receiver_irr's settling of 0.1 us
.option klu reltol=1e-3
.tran 10p {settle+window} 0 40p

.control
save ip in qp qn

* Run the wanted tone, then the tone at the third harmonic
run
let ichan = v(ip) - v(in)
let qchan = v(qp) - v(qn)
wrdata wanted.dat ichan qchan
alterparam wanted=0
alterparam harmonic=1
reset
run
let ichan = v(ip) - v(in)
let qchan = v(qp) - v(qn)
wrdata harmonic.dat ichan qchan

* Leave the window and the order for the extractor
echo "if_hz $&fif" > harmonic.txt
echo "settle_s $&settle" >> harmonic.txt
echo "window_s $&window" >> harmonic.txt
echo "order 3" >> harmonic.txt
.endc
.end
