Arnquad LO drive at the switch gates

.include ../netlist/arnquad.spice
.include instruments.spice

* Band end by default. A switch conducts once its gate passes VCM + Vt, about 1.25 V.
.param flo=930e6 vth_sw=1.25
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

.tran 1p {5*period} 0 2p

* Measure the third period, clear of the start in phase P0
.meas tran t_in when v(lo0)={vdd/2} rise=3
.meas tran t_on when v(p0)={vth_sw} rise=3
.meas tran t_off when v(p0)={vth_sw} fall=4
.meas tran rise_ps param='(t_on - t_in) * 1e12'
.meas tran ontime_pct param='100 * (t_off - t_on) / period'

* Gap between each phase leaving and the next arriving at the threshold
.meas tran f0 when v(p0)={vth_sw} fall=3
.meas tran r90 when v(p90)={vth_sw} rise=3
.meas tran f90 when v(p90)={vth_sw} fall=3
.meas tran r180 when v(p180)={vth_sw} rise=3
.meas tran f180 when v(p180)={vth_sw} fall=3
.meas tran r270 when v(p270)={vth_sw} rise=3
.meas tran f270 when v(p270)={vth_sw} fall=3
.meas tran r0 when v(p0)={vth_sw} rise=3
.meas tran gap_ps param='1e12 * min(min(r90 - f0, r180 - f90), min(r270 - f180, r0 - f270))'
.end
