LNA gain step, drain levels and supply current

.include instruments.spice

* Gain mode: 1 for high gain, 0 for low gain
.param hg=1

* Supply through 1 ohm, reference current into IREF, gain mode on HG
vsup supply 0 {vdd}
rsup supply vdd 1
iref vdd iref 10u
vhg hg 0 {hg*vdd}

* 50 ohm antenna with the pad and ESD pair, the LNA, and the down-converter's input
vsrc src 0 dc 0 ac 1
xant src rfin vdd 0 rf_antenna
xdut vdd 0 rfin outp outn iref hg lna
vload load_vdd 0 {vdd}
xload outp outn load_vdd 0 downconverter_input

.control

* High gain: drains, supply current and the gain at 433.92 MHz
op
let dp_hg = v(xdut.dp)
let dn_hg = v(xdut.dn)
let idd_hg = -i(vsup) * 1000
set dp_hg = "$&dp_hg"
set dn_hg = "$&dn_hg"
set idd_hg = "$&idd_hg"

* Least margin above Vdsat of the sources and sinks
let m = vector(9)
let m[0] = abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m[1] = abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m[2] = @m.xdut.xms1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xms1.msky130_fd_pr__nfet_01v8[vdsat]
let m[3] = @m.xdut.xms2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xms2.msky130_fd_pr__nfet_01v8[vdsat]
let m[4] = @m.xdut.xmte1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmte1.msky130_fd_pr__nfet_01v8[vdsat]
let m[5] = @m.xdut.xmte2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmte2.msky130_fd_pr__nfet_01v8[vdsat]
let m[6] = abs(@m.xdut.xmpg1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpg1.msky130_fd_pr__pfet_01v8[vdsat])
let m[7] = abs(@m.xdut.xmpc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpc1.msky130_fd_pr__pfet_01v8[vdsat])
let m[8] = abs(@m.xdut.xmpc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpc.msky130_fd_pr__pfet_01v8[vdsat])
let source_margin_mv = 1000 * vecmin(m)
set source_margin_mv = "$&source_margin_mv"

ac lin 1 433.92e6 433.92e6
let g = db((v(outp) - v(outn)) / 0.5)
set gain_hg = "$&g"

* Low gain: the same
alterparam hg=0
reset
op
let dp_lg = v(xdut.dp)
let dn_lg = v(xdut.dn)
let idd_lg = -i(vsup) * 1000
set dp_lg = "$&dp_lg"
set dn_lg = "$&dn_lg"
set idd_lg = "$&idd_lg"
ac lin 1 433.92e6 433.92e6
let g = db((v(outp) - v(outn)) / 0.5)

* Step at 433.92 MHz, and the drains' DC move from high to low gain, signed, the larger
let step_db = $gain_hg - g
let step_dp_mv = 1000 * ($dp_lg - $dp_hg)
let step_dn_mv = 1000 * ($dn_lg - $dn_hg)
let step_dc_mv = step_dp_mv
if abs(step_dn_mv) > abs(step_dp_mv)
  let step_dc_mv = step_dn_mv
end

* Supply current of the LNA alone, the larger of the two modes
let idd_hg_ma = $idd_hg
let idd_lg_ma = $idd_lg
let idd_ma = idd_hg_ma
if idd_lg_ma > idd_hg_ma
  let idd_ma = idd_lg_ma
end
let dp_v = $dp_hg
let dn_v = $dn_hg
let source_margin_mv = $source_margin_mv
print step_db step_dc_mv step_dp_mv step_dn_mv dp_v dn_v idd_hg_ma idd_lg_ma idd_ma source_margin_mv
.endc
.end
