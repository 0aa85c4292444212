Arnquad model, switch conductances and RF noise with the LO held

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/arnquad.spice
.include $ROOT/benches/instruments.spice

.param flo=433.92e6 test=50u
.csparam flo={flo}
.csparam level={vdd}
.csparam test={test}

* The conductances come from a few millivolts across each switch. At that tolerance Newton
* stalled at -40 C with every switch open and fell back on a transient operating point. A
* junction gmin of 1e-9 S lets Newton converge. Where both converged (ff_hot), it moved the
* conductances by 0.08% and the follower impedance by 0.013%.
.option reltol=1e-6 vntol=1e-9 gmin=1e-9

* Supply through 1 ohm, reference current into IREF
vsup supply 0 {vdd}
rsup supply vdd 1
iref vdd iref 10u

* 1 V of differential RF
vrfp pw 0 dc 0 ac 0.5
vrfn nw 0 dc 0 ac 0.5 180
xport pw nw rfp rfn rf_port

* LO inputs held through 50 ohm as lo_held holds them, every phase low to start
vlo0 s0 0 0
vlo90 s90 0 0
vlo180 s180 0 0
vlo270 s270 0 0
rlo0 s0 lo0 50
rlo90 s90 lo90 50
rlo180 s180 lo180 50
rlo270 s270 lo270 50

xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 iref ip in qp qn arnquad
xloadi ip in if_load
xloadq qp qn if_load

* Test current into R0's follower output
iz 0 xdut.m0 dc 0 ac 0

* With every switch open the follower outputs have no DC path, and the operating point
* fell back on a transient. 1 Mohm to VCM sets them against the junction gmin, loads them by
* under 1e-4 and is noiseless.
rdc0 xdut.m0 xdut.vcm 1meg noisy=0
rdc90 xdut.m90 xdut.vcm 1meg noisy=0
rdc180 xdut.m180 xdut.vcm 1meg noisy=0
rdc270 xdut.m270 xdut.vcm 1meg noisy=0

* Test current through each switch from its follower output into its amplifier input,
* named by the amplifier input and the phase that closes the switch
iip_0 xdut.ai_p xdut.m0 dc 0
iin_0 xdut.ai_n xdut.m180 dc 0
iqp_0 xdut.aq_p xdut.m270 dc 0
iqn_0 xdut.aq_n xdut.m90 dc 0
iip_90 xdut.ai_p xdut.m270 dc 0
iin_90 xdut.ai_n xdut.m90 dc 0
iqp_90 xdut.aq_p xdut.m180 dc 0
iqn_90 xdut.aq_n xdut.m0 dc 0
iip_180 xdut.ai_p xdut.m180 dc 0
iin_180 xdut.ai_n xdut.m0 dc 0
iqp_180 xdut.aq_p xdut.m90 dc 0
iqn_180 xdut.aq_n xdut.m270 dc 0
iip_270 xdut.ai_p xdut.m90 dc 0
iin_270 xdut.ai_n xdut.m270 dc 0
iqp_270 xdut.aq_p xdut.m0 dc 0
iqn_270 xdut.aq_n xdut.m180 dc 0

.control
op
print @m.xdut.xtiai.xota.xminp.msky130_fd_pr__pfet_01v8_lvt[delvto]

* Read the open follower outputs: gain, noise and impedance
ac lin 1 $&flo $&flo
let open_gain = v(xdut.m0) - v(xdut.m180)
print open_gain
noise v(xdut.m0, xdut.m180) vrfp lin 1 $&flo $&flo 1
print all > switches_noise.txt
alter vrfp ac = 0
alter vrfn ac = 0
alter iz ac = 1
ac lin 1 $&flo $&flo
let source_z = v(xdut.m0)
print source_z

* Close each phase in turn and read its four switches
alter vlo0 dc = $&level
alter iip_0 dc = $&test
alter iin_0 dc = $&test
alter iqp_0 dc = $&test
alter iqn_0 dc = $&test
op
let g_ip_0 = $&test / (v(xdut.m0) - v(xdut.ai_p))
let g_in_0 = $&test / (v(xdut.m180) - v(xdut.ai_n))
let g_qp_0 = $&test / (v(xdut.m270) - v(xdut.aq_p))
let g_qn_0 = $&test / (v(xdut.m90) - v(xdut.aq_n))
print g_ip_0 g_in_0 g_qp_0 g_qn_0
alter vlo0 dc = 0
alter iip_0 dc = 0
alter iin_0 dc = 0
alter iqp_0 dc = 0
alter iqn_0 dc = 0

alter vlo90 dc = $&level
alter iip_90 dc = $&test
alter iin_90 dc = $&test
alter iqp_90 dc = $&test
alter iqn_90 dc = $&test
op
let g_ip_90 = $&test / (v(xdut.m270) - v(xdut.ai_p))
let g_in_90 = $&test / (v(xdut.m90) - v(xdut.ai_n))
let g_qp_90 = $&test / (v(xdut.m180) - v(xdut.aq_p))
let g_qn_90 = $&test / (v(xdut.m0) - v(xdut.aq_n))
print g_ip_90 g_in_90 g_qp_90 g_qn_90
alter vlo90 dc = 0
alter iip_90 dc = 0
alter iin_90 dc = 0
alter iqp_90 dc = 0
alter iqn_90 dc = 0

alter vlo180 dc = $&level
alter iip_180 dc = $&test
alter iin_180 dc = $&test
alter iqp_180 dc = $&test
alter iqn_180 dc = $&test
op
let g_ip_180 = $&test / (v(xdut.m180) - v(xdut.ai_p))
let g_in_180 = $&test / (v(xdut.m0) - v(xdut.ai_n))
let g_qp_180 = $&test / (v(xdut.m90) - v(xdut.aq_p))
let g_qn_180 = $&test / (v(xdut.m270) - v(xdut.aq_n))
print g_ip_180 g_in_180 g_qp_180 g_qn_180
alter vlo180 dc = 0
alter iip_180 dc = 0
alter iin_180 dc = 0
alter iqp_180 dc = 0
alter iqn_180 dc = 0

alter vlo270 dc = $&level
alter iip_270 dc = $&test
alter iin_270 dc = $&test
alter iqp_270 dc = $&test
alter iqn_270 dc = $&test
op
let g_ip_270 = $&test / (v(xdut.m90) - v(xdut.ai_p))
let g_in_270 = $&test / (v(xdut.m270) - v(xdut.ai_n))
let g_qp_270 = $&test / (v(xdut.m0) - v(xdut.aq_p))
let g_qn_270 = $&test / (v(xdut.m180) - v(xdut.aq_n))
print g_ip_270 g_in_270 g_qp_270 g_qn_270
.endc
.end
