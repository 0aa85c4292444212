Arnquad receiver noise figure estimate, LNA in high gain

.include ../netlist/tia.spice
.include instruments.spice

* The estimate is the noise bench's, with the LNA and a 50 ohm antenna source in front of the
* filter. The RF side runs at each LO frequency, read across the R0 and R180 follower outputs,
* and is referred to the 50 ohm source. The IF side is one amplifier at 4 MHz, and the mixer
* converts with kmix = 2 sqrt(2) / pi as in the noise bench.
.param flo=433.92e6 fhigh=915e6 fif=4e6 rpath=180
.csparam flo={flo}
.csparam fhigh={fhigh}
.csparam fif={fif}
.csparam rpath={rpath}

* Read the corner temperature for kT
btemp tcelsius 0 v=temper
rtemp tcelsius 0 1meg

* Supply through 1 ohm, a reference current into each IREF
vsup supply 0 {vdd}
rsup supply vdd 1
iref vdd iref 10u
ireflna vdd iref_lna 10u
xbias vdd 0 iref vb vcm vbn vbp vbpc vbnc bias

* Antenna source and LNA, HG at VDD
vin src 0 dc 0 ac 1
xant src rfin vdd 0 rf_antenna
xlna vdd 0 rfin rfp rfn iref_lna vdd lna

* Filter and followers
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

* Run the RF side with the LO at 433.92 MHz
ac lin 1 $&flo $&flo
let h_rf = abs((v(xsf0.source) - v(xsf180.source)) / v(src))
let h_lna = abs((v(rfp) - v(rfn)) / v(src))
set h_rf = "$&h_rf"
set h_lna = "$&h_lna"
noise v(xsf0.source, xsf180.source) vin lin 1 $&flo $&flo
let rf_total = onoise_spectrum^2
set rf_total = "$&rf_total"
noise v(rfp, rfn) vin lin 1 $&flo $&flo
let lna_total = onoise_spectrum^2
set lna_total = "$&lna_total"

* Run the RF side again with the LO at 915 MHz
ac lin 1 $&fhigh $&fhigh
let h_rf = abs((v(xsf0.source) - v(xsf180.source)) / v(src))
let h_lna = abs((v(rfp) - v(rfn)) / v(src))
set h_rf_high = "$&h_rf"
set h_lna_high = "$&h_lna"
noise v(xsf0.source, xsf180.source) vin lin 1 $&fhigh $&fhigh
let rf_total = onoise_spectrum^2
set rf_total_high = "$&rf_total"
noise v(rfp, rfn) vin lin 1 $&fhigh $&fhigh
let lna_total = onoise_spectrum^2
set lna_total_high = "$&lna_total"

* Run the amplifier at the IF
ac lin 1 $&fif $&fif
let zt = abs(v(ip) - v(in))
set zt = "$&zt"
noise v(ip, in) iin lin 1 $&fif $&fif
let if_total = onoise_spectrum^2

* Take the path resistor's own noise out of the IF side
let tk = $tk
let zt = $zt
let kboltz = 1.380649e-23
let kmix = 2 * sqrt(2) / pi
let path_noise = 4 * kboltz * tk / (2 * rpath) * zt^2
let amp_noise = if_total - path_noise
let conversion = kmix * zt / (2 * rpath)

* Combine each LO frequency's RF side with the IF side, referred to the 50 ohm source
let h_rf = $h_rf
let h_lna = $h_lna
let rf_total = $rf_total
let lna_total = $lna_total
let source_rf = 4 * kboltz * tk * 50 * h_rf^2
let f_rx = rf_total / source_rf + amp_noise / (2 * conversion^2 * source_rf)
let f_lna = lna_total / (4 * kboltz * tk * 50 * h_lna^2)
let nf_db = 10 * log10(f_rx)
let nf_rf_db = 10 * log10(rf_total / source_rf)
let nf_lna_db = 10 * log10(f_lna)
let lna_share_pct = 100 * (f_lna - 1) / (f_rx - 1)
let lna_gain_db = 20 * log10(2 * h_lna)

let h_rf = $h_rf_high
let h_lna = $h_lna_high
let rf_total = $rf_total_high
let lna_total = $lna_total_high
let source_rf = 4 * kboltz * tk * 50 * h_rf^2
let f_rx = rf_total / source_rf + amp_noise / (2 * conversion^2 * source_rf)
let f_lna = lna_total / (4 * kboltz * tk * 50 * h_lna^2)
let nf_915_db = 10 * log10(f_rx)
let nf_lna_915_db = 10 * log10(f_lna)
let lna_gain_915_db = 20 * log10(2 * h_lna)

echo "nf_db is an estimate from .noise runs, not a periodic noise analysis"
print nf_db nf_rf_db nf_lna_db lna_share_pct lna_gain_db
print nf_915_db nf_lna_915_db lna_gain_915_db
.endc
.end
