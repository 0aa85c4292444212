Polyphase filter sequence rejection

.include instruments.spice

* VB as the bias cell sets it at tt, the followers' amplifier inputs at VCM
.param vb_level=1.21 vcm_level=0.45

vsup vdd 0 {vdd}
vbias vb 0 {vb_level}
vcm cm 0 {vcm_level}

* 100 ohm differential source, legs in antiphase
vsrcp srcp 0 dc 0 ac 0.5
vsrcn srcn 0 dc 0 ac 0.5 180
xport srcp srcn rfp rfn rf_port

xdut rfp rfn r0 r90 r180 r270 vb 0 ppf

* Follower on each output as drawn in sf_buffer: the same nfet_01v8_lvt at 1 mA, its
* coupling MIM, and one closed mixer switch into an amplifier input held at VCM
.subckt follower_load gate vdd cm
xm1 vdd gate source 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=6
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
isink source 0 1m
xcac out source sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=4 m=4
xsw out vdd cm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

xload0 r0 vdd cm follower_load
xload90 r90 vdd cm follower_load
xload180 r180 vdd cm follower_load
xload270 r270 vdd cm follower_load

.ac lin 127 300e6 930e6

.control
run

* Split the outputs into the two sequences, R90 leading R0 in the one the mixer takes
let right = v(r0) - j(v(r90)) - v(r180) + j(v(r270))
let wrong = v(r0) + j(v(r90)) - v(r180) - j(v(r270))
let rejection = db(right) - db(wrong)
let worst = vecmin(rejection)
echo "rejection_db = $&worst"

* Report the sign at the LO of the image-rejection rows
let lead = 180 / pi * ph(v(r90) / v(r0))
meas ac r90_lead_deg find lead at=433.92e6
.endc
.end
