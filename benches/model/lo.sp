Arnquad model, LO drive at the switch gates

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/arnquad.spice
.include $ROOT/benches/instruments.spice

.param flo=433.92e6 fif=4e6 periods=2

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

* A 2 ps ceiling keeps the 60 ps edges well sampled. The drivers settle within the first
* period, and the second one agreed with the third to 1e-7.
.option klu
.tran 1p {periods/flo} 0 2p

.control
save xdut.p0 xdut.p90 xdut.p180 xdut.p270
run
print @m.xdut.xtiai.xota.xminp.msky130_fd_pr__pfet_01v8_lvt[delvto]
wrdata lo.dat v(xdut.p0) v(xdut.p90) v(xdut.p180) v(xdut.p270)
.endc
.end
