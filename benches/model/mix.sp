Arnquad model, direct I/Q error of the switches and amplifiers

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/arnquad.spice
.include $ROOT/benches/instruments.spice

* Test set at the follower gates, R90 leading R0 as the filter delivers it, first at
* LO + 4 MHz (wanted), then at LO - 4 MHz (image). It is twice the level that the irr
* bench's tones reach at the gates (gate_level), which lifts the floor of the one-period
* window by 4 dB and moved the error by about 2% at tt. The amplifiers settle from the
* start with a 12 ns time constant, so 120 ns of settling is enough. A window of one IF
* period left the floor near 90 dB, within 15 dB of the best mismatch samples, and neither
* reltol 1e-4 nor twice the settling lowered it, so the window holds two periods.
.param flo=433.92e6 fif=4e6 gate_level=1.27m settle=0.12u window=0.5u
.param amplitude={2*gate_level}
.param wanted=1
.param ftest={flo+(2*wanted-1)*fif}
.csparam fif={fif}
.csparam settle={settle}
.csparam window={window}
.csparam amplitude={amplitude}

* Supply through 1 ohm, reference current into IREF
vsup supply 0 {vdd}
rsup supply vdd 1
iref vdd iref 10u

* RF sources at rest, the bench LO with its skew
xwanted 0 pw 0 nw tone freq={flo+fif} amp=0
ximage pw srcp nw srcn tone freq={flo-fif} amp=0
xport srcp srcn rfp rfn rf_port
xlo lo0 lo90 lo180 lo270 lo_source flo={flo} level={vdd}

xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 iref ip in qp qn arnquad
xloadi ip in if_load
xloadq qp qn if_load

* Cosines from t = 0 between each filter output and VB, so the test phasors are real
vt0 xdut.r0 xdut.vb sin(0 {amplitude} {ftest} 0 0 90)
vt90 xdut.r90 xdut.vb sin(0 {amplitude} {ftest} 0 0 180)
vt180 xdut.r180 xdut.vb sin(0 {amplitude} {ftest} 0 0 270)
vt270 xdut.r270 xdut.vb sin(0 {amplitude} {ftest} 0 0 360)

* reltol 1e-3 moved the error by under 2% against the configured 1e-4 at tt and halves
* the run, which the mismatch draws need. The floor printed with each draw covers it.
.option klu reltol=1e-3
.tran 10p {settle+window} 0 40p

.control
save ip in qp qn

* Run the wanted set, then the image set
run
print @m.xdut.xtiai.xota.xminp.msky130_fd_pr__pfet_01v8_lvt[delvto]
wrdata mix_wanted.dat v(ip) v(in) v(qp) v(qn)
alterparam wanted=0
reset
run
print @m.xdut.xtiai.xota.xminp.msky130_fd_pr__pfet_01v8_lvt[delvto]
wrdata mix_image.dat v(ip) v(in) v(qp) v(qn)

* Leave the window and level for the model
echo "if_hz $&fif" > mix.txt
echo "settle_s $&settle" >> mix.txt
echo "window_s $&window" >> mix.txt
echo "amplitude_v $&amplitude" >> mix.txt
.endc
.end
