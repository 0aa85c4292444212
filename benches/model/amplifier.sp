Arnquad model, amplifier noise at the IF with the LO held

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/arnquad.spice
.include $ROOT/benches/instruments.spice

.param fif=4e6 rpath=120
.csparam fif={fif}

* Supply through 1 ohm, reference current into IREF, RF port at rest, LO held in phase P0
vsup supply 0 {vdd}
rsup supply vdd 1
iref vdd iref 10u
xport 0 0 rfp rfn rf_port
xlo lo0 lo90 lo180 lo270 lo_held level={vdd}

xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 iref ip in qp qn arnquad
xloadi ip in if_load
xloadq qp qn if_load

* The two translated paths across the I amplifier's inputs, noiseless because the model
* counts the switches and the RF side on their own
rpath xdut.ai_p xdut.ai_n {2*rpath} noisy=0

* 1 A of differential test current into AI_P and out of AI_N
iif xdut.ai_n xdut.ai_p dc 0 ac 1

.control
op
print @m.xdut.xtiai.xota.xminp.msky130_fd_pr__pfet_01v8_lvt[delvto]
ac lin 1 $&fif $&fif
let transimpedance = v(ip) - v(in)
print transimpedance
noise v(ip, in) iif lin 1 $&fif $&fif 1
print all > amplifier_noise.txt
.endc
.end
