Arnquad amplifier loop stability

.include ../netlist/arnquad.spice
.include instruments.spice

* Loop gain by double injection (Middlebrook): a 0 V probe and a 0 A injector at each
* break, voltage and current runs combined as T = (Tv Ti - 1) / (Tv + Ti + 2), so the
* loading on both sides of the break stays as in the top cell.
* Margins are read as 180 - |phase of T| at the crossing, the angle from -1. The common-mode
* loop holds an inner positive loop (output, RF, input pair, tail) that starts its T at -180
* degrees at DC, so an unwrapped phase would read 360 degrees off.

* Supply through 1 ohm, reference current into IREF, LO held in phase P0
vsup supply 0 {vdd}
rsup supply vdd 1
iref vdd iref 10u
xlo lo0 lo90 lo180 lo270 lo_held level={vdd}
xport 0 0 rfp rfn rf_port

* Front end, drivers, switches and bias, wired as in the top cell
xppf rfp rfn r0 r90 r180 r270 vb 0 ppf
xsf0 vdd 0 r0 m0 vbn sf_buffer
xsf90 vdd 0 r90 m90 vbn sf_buffer
xsf180 vdd 0 r180 m180 vbn sf_buffer
xsf270 vdd 0 r270 m270 vbn sf_buffer
xdrv0 vdd 0 lo0 p0 lo_driver
xdrv90 vdd 0 lo90 p90 lo_driver
xdrv180 vdd 0 lo180 p180 lo_driver
xdrv270 vdd 0 lo270 p270 lo_driver
xmix m0 m90 m180 m270 p0 p90 p180 p270 ai_p ai_n aq_p aq_n 0 mixer_core
xwire r0 r90 r180 r270 m0 m90 m180 m270 p0 p90 p180 p270 ai_p ai_n aq_p aq_n 0 arnquad_wiring
xbias vdd 0 iref vb vcm vbn vbp vbpc vbnc bias

* I amplifier, opened at the OTA outputs and at the control node
xotai vdd 0 ai_p ai_n oi_ap oi_an cmci vbp vbpc vbnc ota
xcmfbi vdd 0 ip in vcm cmci_d vbp vbnc cmfb
xfbi ai_p ai_n ip in 0 tia_fb
vdpi ip oi_ap dc 0 ac 0
vdni in oi_an dc 0 ac 0
idpi 0 ip dc 0 ac 0
idni 0 in dc 0 ac 0
vcpi cmci cmci_d dc 0 ac 0
icpi 0 cmci dc 0 ac 0
xloadi ip in if_load

* Q amplifier, opened at the OTA outputs and at the control node
xotaq vdd 0 aq_p aq_n oq_ap oq_an cmcq vbp vbpc vbnc ota
xcmfbq vdd 0 qp qn vcm cmcq_d vbp vbnc cmfb
xfbq aq_p aq_n qp qn 0 tia_fb
vdpq qp oq_ap dc 0 ac 0
vdnq qn oq_an dc 0 ac 0
idpq 0 qp dc 0 ac 0
idnq 0 qn dc 0 ac 0
vcpq cmcq cmcq_d dc 0 ac 0
icpq 0 cmcq dc 0 ac 0
xloadq qp qn if_load

.control

* Tail headroom of both input pairs
op
let tail_i = abs(@m.xotai.xmtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xotai.xmtail.msky130_fd_pr__pfet_01v8[vdsat])
let tail_q = abs(@m.xotaq.xmtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xotaq.xmtail.msky130_fd_pr__pfet_01v8[vdsat])
let tail_margin_mv = 1000 * tail_i
if tail_q < tail_i
  let tail_margin_mv = 1000 * tail_q
end
print tail_margin_mv

* Differential loop of I: voltage, then current injection
alter vdpi acmag=0.5
alter vdni acmag=0.5
alter vdni acphase=180
ac dec 40 100k 3g
let tv = -(v(oi_ap)-v(oi_an))/(v(ip)-v(in))
alter vdpi acmag=0
alter vdni acmag=0
alter idpi acmag=0.5
alter idni acmag=0.5
alter idni acphase=180
ac dec 40 100k 3g
let isp = -i(vdpi)
let isn = -i(vdni)
let ti = -(isp-isn)/((isp+0.5)-(isn-0.5))
let tv = ac1.tv
alter idpi acmag=0
alter idni acmag=0
let t = (tv*ti-1)/(tv+ti+2)
let tm = abs(t)
let tph = ph(t)*180/pi
meas ac fc_diff_i when tm=1 fall=1
meas ac ph_diff_i find tph when tm=1 fall=1
let pm_diff_i = 180 - abs(ph_diff_i)
print pm_diff_i
set pm_diff_i = "$&pm_diff_i"

* Common-mode loop of I: voltage, then current injection
alter vcpi acmag=1
ac dec 40 100k 3g
let tv = -v(cmci_d)/v(cmci)
alter vcpi acmag=0
alter icpi acmag=1
ac dec 40 100k 3g
let isc = -i(vcpi)
let ti = -isc/(isc+1)
let tv = ac3.tv
alter icpi acmag=0
let t = (tv*ti-1)/(tv+ti+2)
let tm = abs(t)
let tph = ph(t)*180/pi
meas ac fc_cm_i when tm=1 fall=1
meas ac ph_cm_i find tph when tm=1 fall=1
let pm_cm_i = 180 - abs(ph_cm_i)
print pm_cm_i
set pm_cm_i = "$&pm_cm_i"

* Differential loop of Q: voltage, then current injection
alter vdpq acmag=0.5
alter vdnq acmag=0.5
alter vdnq acphase=180
ac dec 40 100k 3g
let tv = -(v(oq_ap)-v(oq_an))/(v(qp)-v(qn))
alter vdpq acmag=0
alter vdnq acmag=0
alter idpq acmag=0.5
alter idnq acmag=0.5
alter idnq acphase=180
ac dec 40 100k 3g
let isp = -i(vdpq)
let isn = -i(vdnq)
let ti = -(isp-isn)/((isp+0.5)-(isn-0.5))
let tv = ac5.tv
alter idpq acmag=0
alter idnq acmag=0
let t = (tv*ti-1)/(tv+ti+2)
let tm = abs(t)
let tph = ph(t)*180/pi
meas ac fc_diff_q when tm=1 fall=1
meas ac ph_diff_q find tph when tm=1 fall=1
let pm_diff_q = 180 - abs(ph_diff_q)
print pm_diff_q
set pm_diff_q = "$&pm_diff_q"

* Common-mode loop of Q: voltage, then current injection
alter vcpq acmag=1
ac dec 40 100k 3g
let tv = -v(cmcq_d)/v(cmcq)
alter vcpq acmag=0
alter icpq acmag=1
ac dec 40 100k 3g
let isc = -i(vcpq)
let ti = -isc/(isc+1)
let tv = ac7.tv
alter icpq acmag=0
let t = (tv*ti-1)/(tv+ti+2)
let tm = abs(t)
let tph = ph(t)*180/pi
meas ac fc_cm_q when tm=1 fall=1
meas ac ph_cm_q find tph when tm=1 fall=1
let pm_cm_q = 180 - abs(ph_cm_q)
print pm_cm_q
set pm_cm_q = "$&pm_cm_q"

* Report the worst of the four loops
let margins = vector(4)
let margins[0] = $pm_diff_i
let margins[1] = $pm_cm_i
let margins[2] = $pm_diff_q
let margins[3] = $pm_cm_q
let pm_deg = vecmin(margins)
print pm_deg
.endc
.end
