v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS source follower} -200 -260 0 0 0.6 0.6 {}
C {iopin.sym} 20 -120 0 0 {name=p1 lab=VDD}
C {iopin.sym} 20 320 0 0 {name=p2 lab=VSS}
C {ipin.sym} -120 0 0 0 {name=p3 lab=IN}
C {opin.sym} 420 100 0 0 {name=p4 lab=OUT}
C {ipin.sym} -120 200 0 0 {name=p5 lab=VBN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
W=36
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {LVT, so the source clears the
sink at ss, 1.62 V, -40 C.
36 um gives 11 mS at 1 mA.} -360 60 0 0 0.2 0.2 {}
N 20 -120 20 -30 {lab=VDD}
N -120 0 -20 0 {lab=IN}
C {lab_pin.sym} 20 0 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2
W=200
L=0.5
nf=100
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {1 mA, 50 times the 4/0.5
VBN diode, in 2 um fingers
like the diode. 200 um puts
Vdsat near 0.1 V at ss, 1.62 V,
-40 C, which leaves room for
the resistor's drop} -360 250 0 0 0.2 0.2 {}
N -120 200 -20 200 {lab=VBN}
C {lab_pin.sym} 20 200 0 1 {name=l7 lab=VSS}
N 20 230 20 260 {lab=sink}
C {sky130_fd_pr/res_high_po.sym} 20 290 0 0 {name=RS
W=5.73
L=1.36
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 290 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l16 lab=sink}
T {150 ohm cuts the sink's noise
power to a third and leaves 0.21 V
above Vdsat at ss, 1.62 V, -40 C.
Widest poly, so the 59 ohm head
stays under half of it} 60 300 0 0 0.2 0.2 {}
N 20 30 20 100 {lab=source}
N 20 100 20 170 {lab=source}
N 20 100 200 100 {lab=source}
C {lab_pin.sym} 120 100 0 1 {name=l8 lab=source}
C {sky130_fd_pr/cap_mim_m3_1.sym} 230 100 1 0 {name=CAC model=cap_mim_m3_1 W=24.85 L=24.85 MF=4 spiceprefix=X}
T {5 pF as 4 x 1.25 pF,
bottom plate on the
low-impedance source} 290 120 0 0 0.2 0.2 {}
N 260 100 420 100 {lab=OUT}
C {capa.sym} 560 260 0 0 {name=CBAC
m=1
value=100f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 560 230 0 0 {name=l9 lab=source}
C {lab_pin.sym} 560 290 0 0 {name=l10 lab=VSS}
T {CAC bottom plate} 580 300 0 0 0.2 0.2 {}
C {capa.sym} 720 260 0 0 {name=CWS
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 720 230 0 0 {name=l11 lab=source}
C {lab_pin.sym} 720 290 0 0 {name=l12 lab=VSS}
T {wire} 740 300 0 0 0.2 0.2 {}
C {capa.sym} 840 260 0 0 {name=CWO
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 840 230 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 840 290 0 0 {name=l14 lab=VSS}
T {wire to the
switch core} 860 300 0 0 0.2 0.2 {}
