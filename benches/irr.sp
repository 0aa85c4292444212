Arnquad image rejection at 433.92 MHz

.include ../netlist/arnquad.spice
.include instruments.spice

* Tones at LO + 4 MHz (wanted) and LO - 4 MHz (image), -40 dBm available each
.param flo=433.92e6 fif=4e6 vrf=8.944m settle=0.2u window=0.5u
.param wanted=1 image=0
.csparam fif={fif}
.csparam settle={settle}
.csparam window={window}
.csparam half_source={vrf/2}

* Supply through 1 ohm, reference current into IREF
vsup supply 0 {vdd}
rsup supply vdd 1
iref vdd iref 10u

* Signal and LO
xwanted 0 pw 0 nw tone freq={flo+fif} amp={wanted*vrf}
ximage pw srcp nw srcn tone freq={flo-fif} amp={image*vrf}
xport srcp srcn rfp rfn rf_port
xlo lo0 lo90 lo180 lo270 lo_source flo={flo} level={vdd}

xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 iref ip in qp qn arnquad
xloadi ip in if_load
xloadq qp qn if_load

* KLU and a relative tolerance of 1e-3 (over the configuration's 1e-4) cut the time points by 39%
* and moved the rejection by 0.2 dB at most. Keep the default truncation tolerance: at 14 the floor
* of tt sample 1 fell from 99.4 to 73.8 dB and its rejection moved by 5 dB.
.option klu reltol=1e-3

* A 40 ps ceiling on the step moved the typical figure by 0.08 dB and its floor not at all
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
