LNA power-up

.include instruments.spice

* Supply, IREF and HG ramp from 0 in 1 us, high gain; the drains are timed against the
* operating point of the full supply, found first by .op
.param ramped=1 tramp=1u

vsup supply 0 pwl(0 {vdd*(1-ramped)} {tramp} {vdd})
rsup supply vdd 1
iref vdd iref pwl(0 {10u*(1-ramped)} {tramp} 10u)
vhg hg 0 pwl(0 {vdd*(1-ramped)} {tramp} {vdd})

* 50 ohm antenna with the pad and ESD pair, the LNA, and the down-converter's input
vsrc src 0 dc 0
xant src rfin vdd 0 rf_antenna
xdut vdd 0 rfin outp outn iref hg lna
vload load_vdd 0 pwl(0 {vdd*(1-ramped)} {tramp} {vdd})
xload outp outn load_vdd 0 downconverter_input

.tran 2n 12u 0 10n

.control
save xdut.dp xdut.dn

* Drain levels with the supply up
alterparam ramped=0
reset
op
let dp0 = v(xdut.dp)
let dn0 = v(xdut.dn)
set dp0 = "$&dp0"
set dn0 = "$&dn0"

* Ramp from 0 and find when both drains last stood more than 20 mV from those levels
alterparam ramped=1
reset
save xdut.dp xdut.dn
run
let away = (abs(v(xdut.dp) - $dp0) gt 0.02) + (abs(v(xdut.dn) - $dn0) gt 0.02)
let stuck = away[length(away) - 1]
let last_us = vecmax(time * (away gt 0)) * 1e6
let dp_end = v(xdut.dp)[length(time) - 1]
let dn_end = v(xdut.dn)[length(time) - 1]
print dp_end dn_end stuck
if stuck = 0
  let settle_us = last_us
  print settle_us
end
.endc
.end
