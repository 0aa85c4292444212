Arnquad receiver image rejection at 433.92 MHz, LNA in high gain

.include ../netlist/arnquad.spice
.include instruments.spice

* Tones at LO + 4 MHz (wanted) and LO - 4 MHz (image), -50 dBm available each from 50 ohm
* The level keeps the down-converter 20 dB below its compression. Its input P1dB is -7.2 dBm
* from a 100 ohm source, and the LNA's available gain of about 19 dB (Av^2 / 8 with Av near
* 28 dB) puts -31 dBm there, 24 dB below, which leaves room for about 4 dB more LNA gain.
.param vrf=2m
.param flo=433.92e6 fif=4e6 settle=0.1u window=0.5u
.param wanted=1 image=0
.csparam fif={fif}
.csparam settle={settle}
.csparam window={window}
.csparam half_source={vrf/2}

* Supply through 1 ohm, a reference current into each IREF
vsup supply 0 {vdd}
rsup supply vdd 1
iref vdd iref 10u
ireflna vdd iref_lna 10u

* Antenna source, one tone at a time
vwanted src0 0 sin(0 {wanted*vrf} {flo+fif})
vimage src src0 sin(0 {image*vrf} {flo-fif})
xant src rfin vdd 0 rf_antenna

* LNA in high gain into the down-converter
xlna vdd 0 rfin rfp rfn iref_lna vdd lna
xlo lo0 lo90 lo180 lo270 lo_source flo={flo} level={vdd}
xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 iref ip in qp qn arnquad
xloadi ip in if_load
xloadq qp qn if_load

* The irr bench's solver settings with half its settling. With an ideal stand-in for the LNA,
* 0.1 us cut the time points by 14% and left the floor 27.9 dB above the figure at tt, against
* 29.7 dB with 0.2 us. The window stays at two IF periods, because with one the floor's empty
* bins fall on DC, which holds the output offset.
.option klu reltol=1e-3
.tran 10p {settle+window} 0 40p

.control
save ip in qp qn

* Run the wanted tone, then the image tone
run
let ichan = v(ip) - v(in)
let qchan = v(qp) - v(qn)
wrdata wanted.dat ichan qchan
alterparam wanted=0
alterparam image=1
reset
run
let ichan = v(ip) - v(in)
let qchan = v(qp) - v(qn)
wrdata image.dat ichan qchan

* Leave the window and source for the extractor
echo "if_hz $&fif" > irr.txt
echo "settle_s $&settle" >> irr.txt
echo "window_s $&window" >> irr.txt
echo "half_source_v $&half_source" >> irr.txt
.endc
.end
