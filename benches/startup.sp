Arnquad power-up and recovery from outputs at VDD

.include ../netlist/arnquad.spice
.include instruments.spice

* First run: supply and IREF ramp from 0 in 1 us with every output at 0 V.
* Second run: supply up, every output forced to VDD at the start, then released.
.param ramped=1 tramp=1u
.param start_level={vdd*(1-ramped)}

* Supply through 1 ohm, reference current into IREF, LO held in phase P0
vsup supply 0 pwl(0 {start_level} {tramp} {vdd})
rsup supply vdd 1
iref vdd iref pwl(0 {10u*(1-ramped)} {tramp} 10u)
vlo slo 0 pwl(0 {start_level} {tramp} {vdd})
rlo0 slo lo0 50
rlo90 lo90 0 50
rlo180 lo180 0 50
rlo270 lo270 0 50
xport 0 0 rfp rfn rf_port

xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 iref ip in qp qn arnquad
xloadi ip in if_load
xloadq qp qn if_load

.ic v(ip)={start_level} v(in)={start_level} v(qp)={start_level} v(qn)={start_level}
.tran 1n 12u 0 5n

.control
save ip in qp qn xdut.vcm

* Find when every output last stood more than 20 mV from the final VCM. VCM settles slowly
* behind its decoupling, and the outputs follow it, so the moving VCM is no reference.
run
let vcm = v(xdut.vcm)[length(time)-1]
let vcm_away = abs(v(xdut.vcm) - vcm) gt 0.02
let settle_vcm_us = vecmax(time * vcm_away) * 1e6
set vcm_settle = "$&settle_vcm_us"
let away = (abs(v(ip)-vcm) gt 0.02) + (abs(v(in)-vcm) gt 0.02) + (abs(v(qp)-vcm) gt 0.02) + (abs(v(qn)-vcm) gt 0.02)
let stuck = away[length(away)-1]
let settle = vecmax(time * (away gt 0)) * 1e6
set ramp_settle = "$&settle"
set ramp_stuck = "$&stuck"

* Repeat from outputs at VDD
alterparam ramped=0
reset
run
let vcm = v(xdut.vcm)[length(time)-1]
let away = (abs(v(ip)-vcm) gt 0.02) + (abs(v(in)-vcm) gt 0.02) + (abs(v(qp)-vcm) gt 0.02) + (abs(v(qn)-vcm) gt 0.02)
let stuck_high = away[length(away)-1]
let settle_high_us = vecmax(time * (away gt 0)) * 1e6
let settle_ramp_us = $ramp_settle
let stuck_ramp = $ramp_stuck
let settle_vcm_us = $vcm_settle
print settle_vcm_us settle_ramp_us settle_high_us stuck_ramp stuck_high

* Report the later of the two, and nothing when an output never settles
let settle_us = settle_ramp_us
if settle_high_us > settle_ramp_us
  let settle_us = settle_high_us
end
if stuck_ramp + stuck_high = 0
  print settle_us
end
.endc
.end
