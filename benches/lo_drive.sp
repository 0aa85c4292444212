Arnquad LO drive at the switch gates

.include ../netlist/arnquad.spice
.include instruments.spice

* Band end by default
.param flo=930e6
.param period={1/flo}

* Supply through 1 ohm, LO through 50 ohm
vsup supply 0 {vdd}
rsup supply vdd 1
xlo lo0 lo90 lo180 lo270 lo_source flo={flo} level={vdd}

* Drivers, switches and the wiring between them
xdrv0 vdd 0 lo0 p0 lo_driver
xdrv90 vdd 0 lo90 p90 lo_driver
xdrv180 vdd 0 lo180 p180 lo_driver
xdrv270 vdd 0 lo270 p270 lo_driver
xmix m0 m90 m180 m270 p0 p90 p180 p270 ai_p ai_n aq_p aq_n 0 mixer_core
xwire r0 r90 r180 r270 m0 m90 m180 m270 p0 p90 p180 p270 ai_p ai_n aq_p aq_n 0 arnquad_wiring

* Channels held at VCM through the source and amplifier impedances
vcm vcm 0 {vdd/4}
rm0 m0 vcm 100
rm90 m90 vcm 100
rm180 m180 vcm 100
rm270 m270 vcm 100
rai_p ai_p vcm 50
rai_n ai_n vcm 50
raq_p aq_p vcm 50
raq_n aq_n vcm 50
rr0 r0 0 1k
rr90 r90 0 1k
rr180 r180 0 1k
rr270 r270 0 1k

* Replica switch at the channel's bias, for the threshold at this corner
* It has its own sources and shares no node with the circuit above, so it loads nothing.
* The switch core's own devices are renumbered by extraction and cannot be probed.
vrep_ch rep_ch 0 {vdd/4}
vrep_g rep_g 0 {vdd}
xrep rep_ch rep_g rep_ch 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

.tran 1p {5*period} 0 2p

.control
save p0 p90 p180 p270 lo0 lo90 lo180 lo270 xlo.s0 xlo.s90 xlo.s180 xlo.s270 supply rep_ch

* Take the threshold from the operating point, and stop if it failed
* A failed op leaves no new plot, so v(rep_ch) is missing and nothing is printed.
op
let vth_ok = 0
if length(v(rep_ch)) = 1
  let vth_sw_v = v(rep_ch) + @m.xrep.msky130_fd_pr__nfet_01v8[vth]
  let vth_ok = (abs(v(rep_ch) - v(supply) / 4) lt 1e-6) * (vth_sw_v gt v(rep_ch) + 0.2) * (vth_sw_v lt v(supply))
end
if vth_ok = 0
  echo "error: no switch threshold from the operating point"
  quit 1
end
print vth_sw_v
set vth_level = "$&vth_sw_v"

* Run the LO, five periods from phase P0
run
let half = v(supply)[0] / 2
let period = time[length(time) - 1] / 5

* Measure the third period, clear of the start
meas tran t_in when v(lo0)=$&half rise=3
meas tran t_on when v(p0)=$vth_level rise=3
meas tran t_off when v(p0)=$vth_level fall=4
let rise_ps = (t_on - t_in) * 1e12
let ontime_pct = 100 * (t_off - t_on) / period
print rise_ps ontime_pct

* Gap between each phase leaving and the next arriving at the threshold
meas tran f0 when v(p0)=$vth_level fall=3
meas tran r90 when v(p90)=$vth_level rise=3
meas tran f90 when v(p90)=$vth_level fall=3
meas tran r180 when v(p180)=$vth_level rise=3
meas tran f180 when v(p180)=$vth_level fall=3
meas tran r270 when v(p270)=$vth_level rise=3
meas tran f270 when v(p270)=$vth_level fall=3
meas tran r0 when v(p0)=$vth_level rise=3
let gap_ps = 1e12 * min(min(r90 - f0, r180 - f90), min(r270 - f180, r0 - f270))
print gap_ps

* LO load: charge each pin draws per period, from period 1 to 5, the worst of the four
* The bench's ramped source takes back much of that energy on the falling edge, so its own
* power understates the load. A CMOS LO buffer spends the charge times VDD from its supply.
foreach phase 0 90 180 270
  let into = (v(xlo.s{$phase}) - v(lo{$phase})) / 50
  let charging = into * (into gt 0)
  meas tran iavg_{$phase} avg charging from=$&period to=5*$&period
end
let lo_current = max(max(iavg_0, iavg_90), max(iavg_180, iavg_270))
let lo_cin_ff = 1e15 * lo_current * period / (2 * half)
let lo_power_uw = 1e6 * lo_current * 2 * half
print lo_cin_ff lo_power_uw
.endc
.end
