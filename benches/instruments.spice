* Bench instruments

* Four-phase LO: 25% pulses with 60 ps 10-90% edges, each through 50 ohm
* LO0 starts high, so the mixer sits in phase P0 at the operating point. LO90 and
* LO270 arrive a further skew_deg late, the quadrature error the LO must tolerate.
.subckt lo_source lo0 lo90 lo180 lo270 params: flo=433.92e6 skew_deg=2 level=1.8
.param period={1/flo} edge={60p/0.8} skew={skew_deg/360/flo} width={period/4-edge}
v0 s0 0 pulse({level} 0 {period/4-edge/2} {edge} {edge} {3*period/4-edge} {period})
v90 s90 0 pulse(0 {level} {period/4+skew-edge/2} {edge} {edge} {width} {period})
v180 s180 0 pulse(0 {level} {period/2-edge/2} {edge} {edge} {width} {period})
v270 s270 0 pulse(0 {level} {3*period/4+skew-edge/2} {edge} {edge} {width} {period})
r0 s0 lo0 50
r90 s90 lo90 50
r180 s180 lo180 50
r270 s270 lo270 50
.ends

* LO held in phase P0
.subckt lo_held lo0 lo90 lo180 lo270 params: level=1.8
v0 s0 0 {level}
r0 s0 lo0 50
r90 lo90 0 50
r180 lo180 0 50
r270 lo270 0 50
.ends

* One differential tone, stacked in series with the others
* amp is the open-circuit differential amplitude; the two legs swing in antiphase.
.subckt tone pin pout nin nout params: freq=1e6 amp=0
vp pout pin sin(0 {amp/2} {freq})
vn nout nin sin(0 {-amp/2} {freq})
.ends

* 100 ohm differential source at 0 V common mode
.subckt rf_port p n rfp rfn
rp p rfp 50
rn n rfn 50
.ends

* Complex IF filter stand-in on each output pair
.subckt if_load p n
cp p 0 1p
cn n 0 1p
r p n 20k
.ends

* 50 ohm antenna into the LNA pad
* The pad's 100 fF and the ESD diode pair give 230 to 250 fF at RFIN over the corners, so
* match and noise include them. RFIN sits at 0 V, the diode to VDD reverse-biased by VDD and
* the one to VSS at zero bias.
.subckt rf_antenna src rfin vdd vss
rsrc src rfin 50
cpad rfin vss 100f
xesdn vss rfin sky130_fd_pr__diode_pw2nd_05v5 area=50 perim=30
xesdp rfin vdd sky130_fd_pr__diode_pd2nw_05v5 area=150 perim=50
.ends

* Follower gate as in sf_buffer, with its coupling MIM and one closed mixer switch into VCM
.subckt follower_gate gate vdd cm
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

* The down-converter's RF input as the LNA's load: the polyphase filter with its 10 pF
* coupling capacitors and a follower gate on each output. The bias cell sets VB and VCM at
* the corner from a 10 uA reference of its own, and the whole load has its own supply.
.subckt downconverter_input rfp rfn vdd vss
iref vdd iref 10u
xbias vdd vss iref vb vcm vbn vbp vbpc vbnc bias
xppf rfp rfn r0 r90 r180 r270 vb vss ppf
xg0 r0 vdd vcm follower_gate
xg90 r90 vdd vcm follower_gate
xg180 r180 vdd vcm follower_gate
xg270 r270 vdd vcm follower_gate
.ends
