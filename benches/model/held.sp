Arnquad model, RF phases with the LO held

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/arnquad.spice
.include $ROOT/benches/instruments.spice

.param flo=433.92e6 fif=4e6
.csparam fimage={flo-fif}
.csparam fwanted={flo+fif}

* Supply through 1 ohm, reference current into IREF
vsup supply 0 {vdd}
rsup supply vdd 1
iref vdd iref 10u

* 1 V of differential RF, LO held in phase P0
vrfp pw 0 dc 0 ac 0.5
vrfn nw 0 dc 0 ac 0.5 180
xport pw nw rfp rfn rf_port
xlo lo0 lo90 lo180 lo270 lo_held level={vdd}

xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 iref ip in qp qn arnquad
xloadi ip in if_load
xloadq qp qn if_load

.control
op
print @m.xdut.xtiai.xota.xminp.msky130_fd_pr__pfet_01v8_lvt[delvto]
print v(xdut.vcm)

* Read the threshold of a switch-sized device, the first nfet of a driver, at zero bias
print @m.xdut.xdrv0.xmn1.msky130_fd_pr__nfet_01v8[vth]

* Read the filter outputs and the switch inputs at the image and the wanted frequency
ac lin 1 $&fimage $&fimage
let image_r0 = v(xdut.r0)
let image_r90 = v(xdut.r90)
let image_r180 = v(xdut.r180)
let image_r270 = v(xdut.r270)
let image_m0 = v(xdut.m0)
let image_m90 = v(xdut.m90)
let image_m180 = v(xdut.m180)
let image_m270 = v(xdut.m270)
print image_r0 image_r90 image_r180 image_r270 image_m0 image_m90 image_m180 image_m270
ac lin 1 $&fwanted $&fwanted
let wanted_r0 = v(xdut.r0)
let wanted_r90 = v(xdut.r90)
let wanted_r180 = v(xdut.r180)
let wanted_r270 = v(xdut.r270)
let wanted_m0 = v(xdut.m0)
let wanted_m90 = v(xdut.m90)
let wanted_m180 = v(xdut.m180)
let wanted_m270 = v(xdut.m270)
print wanted_r0 wanted_r90 wanted_r180 wanted_r270 wanted_m0 wanted_m90 wanted_m180 wanted_m270
.endc
.end
