LNA match, gain and output balance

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

* Read the corner temperature for the receiver's gain need
btemp tcelsius 0 v=temper
rtemp tcelsius 0 1meg

.control
op
let tc = v(tcelsius)
set tc = "$&tc"
let high = v(hg) gt 0.5 * v(vdd)
set high = "$&high"
ac lin 127 300e6 930e6

* Match at RFIN against 50 ohm, worst of the band
let s11 = db(2 * v(rfin) - 1)
let s11_db = vecmax(s11)

* Voltage gain OUTP - OUTN over half the source's open-circuit voltage, the voltage that a
* matched input sees, into the down-converter's input
let gain = db((v(outp) - v(outn)) / 0.5)
meas ac gain_db find gain at=433.92e6
let gain_300_db = gain[0]
let gain_930_db = gain[length(gain) - 1]

* Gain that the receiver row needs from the LNA at this corner (27, -40 and 85 C)
let gain_need_db = 26.3
if $tc < 0
  let gain_need_db = 25.4
end
if $tc > 50
  let gain_need_db = 27.9
end
let receiver_margin_db = gain_db - gain_need_db

* Balance of OUTP against OUTN: the signed worst amplitude ratio and phase error from 180 deg
let bal = db(v(outp) / v(outn))
let phe = 180 / pi * cph(-v(outp) / v(outn))
let bal_abs = abs(bal)
let phe_abs = abs(phe)
let bal_db = bal[0]
let bal_phase_deg = phe[0]
let k = 0
while k < length(bal)
  if bal_abs[k] > abs(bal_db)
    let bal_db = bal[k]
  end
  if phe_abs[k] > abs(bal_phase_deg)
    let bal_phase_deg = phe[k]
  end
  let k = k + 1
end

let phase_300_deg = phe[0]
let phase_930_deg = phe[length(phe) - 1]
print s11_db gain_300_db gain_930_db bal_db bal_phase_deg phase_300_deg phase_930_deg

* Leave the curves over the band for the datasheet's plot
wrdata lna_ac_band.dat s11 gain

* Report the receiver's need beside the gain in high gain only
if $high = 1
  print gain_need_db receiver_margin_db
end
.endc
.end
