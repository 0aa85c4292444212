Arnquad double-sideband noise figure estimate

.include ../netlist/tia.spice
.include instruments.spice

* ngspice has no periodic noise analysis, so the figure is an estimate from two .noise runs.
* RF side: source, filter and followers at the LO frequency, read across the R0 and R180
* follower outputs. IF side: one amplifier at 4 MHz with a kit resistor across its inputs
* equal to two translated paths. The 25% mixer converts the RF difference to the IF with the
* factor kmix = 2 sqrt(2) / pi, taken for the noise as for the signal, which overstates the
* noise of the four independent followers.
.param flo=433.92e6 fif=4e6 rpath=180
.csparam flo={flo}
.csparam fif={fif}
.csparam rpath={rpath}

* Read the corner temperature for kT
btemp tcelsius 0 v=temper
rtemp tcelsius 0 1meg

* Supply through 1 ohm, reference current into IREF
vsup supply 0 {vdd}
rsup supply vdd 1
iref vdd iref 10u
xbias vdd 0 iref vb vcm vbn vbp vbpc vbnc bias

* RF side, with the mirror of the input source giving 0 V common mode
vin srcp 0 dc 0 ac 1
esrc srcn 0 srcp 0 -1
xport srcp srcn rfp rfn rf_port
xppf rfp rfn r0 r90 r180 r270 vb 0 ppf
xsf0 vdd 0 r0 m0 vbn sf_buffer
xsf90 vdd 0 r90 m90 vbn sf_buffer
xsf180 vdd 0 r180 m180 vbn sf_buffer
xsf270 vdd 0 r270 m270 vbn sf_buffer

* Switch and amplifier input at the RF, 100 ohm from each follower's coupling capacitor
xsw0 m0 0 0 sky130_fd_pr__res_high_po W=5.73 L=0.5
xsw90 m90 0 0 sky130_fd_pr__res_high_po W=5.73 L=0.5
xsw180 m180 0 0 sky130_fd_pr__res_high_po W=5.73 L=0.5
xsw270 m270 0 0 sky130_fd_pr__res_high_po W=5.73 L=0.5

* IF side: one amplifier fed from two translated paths in series, 360 ohm
iin ai_p ai_n dc 0 ac 1
xpath ai_p ai_n 0 sky130_fd_pr__res_high_po W=5.73 L=5.07
xtia vdd 0 ai_p ai_n ip in vcm vbp vbpc vbnc tia
xload ip in if_load

.control
op
let tk = v(tcelsius) + 273.15
set tk = "$&tk"

* Run the RF side at the LO frequency
ac lin 1 $&flo $&flo
let h_rf = abs((v(xsf0.source) - v(xsf180.source)) / (2 * v(srcp)))
set h_rf = "$&h_rf"
noise v(xsf0.source, xsf180.source) vin lin 1 $&flo $&flo
let rf_total = onoise_spectrum^2
set rf_total = "$&rf_total"

* Run the amplifier at the IF
ac lin 1 $&fif $&fif
let zt = abs(v(ip) - v(in))
set zt = "$&zt"
noise v(ip, in) iin lin 1 $&fif $&fif
let if_total = onoise_spectrum^2

* Combine the two runs, taking the path resistor's own noise out of the IF side
let tk = $tk
let zt = $zt
let h_rf = $h_rf
let rf_total = $rf_total
let kboltz = 1.380649e-23
let kmix = 2 * sqrt(2) / pi
let source_rf = 4 * kboltz * tk * 100 * h_rf^2
let path_noise = 4 * kboltz * tk / (2 * rpath) * zt^2
let amp_noise = if_total - path_noise
let conversion = kmix * zt / (2 * rpath)
let f_dsb = rf_total / source_rf + amp_noise / (2 * conversion^2 * source_rf)
let nf_dsb_db = 10 * log10(f_dsb)
let nf_rf_db = 10 * log10(rf_total / source_rf)
let noise_gain = 1 + zt / (2 * rpath)
let amp_noise_nv = 1e9 * sqrt(amp_noise)
let amp_input_nv = amp_noise_nv / noise_gain

* Refer the down-converter's own noise to the source, in series with its open-circuit voltage
let input_noise_nv = 1e9 * sqrt((f_dsb - 1) * 4 * kboltz * tk * 100)
echo "nf_dsb_db is an estimate from two .noise runs, not a periodic noise analysis"
print nf_dsb_db nf_rf_db noise_gain amp_noise_nv amp_input_nv input_noise_nv
.endc
.end
