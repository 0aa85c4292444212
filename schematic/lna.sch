v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wideband noise-cancelling LNA} -700 -1000 0 0 0.5 0.5 {}
C {iopin.sym} -700 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -860 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -820 0 0 {name=p3 lab=RFIN}
C {opin.sym} -700 -780 0 0 {name=p4 lab=OUTP}
C {opin.sym} -700 -740 0 0 {name=p5 lab=OUTN}
C {ipin.sym} -700 -700 0 0 {name=p6 lab=IREF}
C {ipin.sym} -700 -660 0 0 {name=p7 lab=HG}
T {HG at VDD for high gain. OUTP follows the common-gate drain
and is in phase with RFIN at low frequency. IREF takes 10 uA.} -700 -590 0 0 0.25 0.25 {}
T {Input and common gate} -700 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -250 0 0 {name=CIN model=cap_mim_m3_1 W=24.85 L=24.85 MF=30 spiceprefix=X}
C {lab_pin.sym} -500 -280 0 0 {name=l1 sig_type=std_logic lab=X}
C {lab_pin.sym} -500 -220 0 0 {name=l2 sig_type=std_logic lab=RFIN}
T {37 pF as 30 units: 14 ohm in series at
300 MHz, and S11 stays below -10.8 dB at
ff_hot, where the MIM reads 11% low.
Bottom plate on RFIN, beside the pad} -520 -200 0 0 0.2 0.2 {}
C {capa.sym} 20 -250 0 0 {name=CBIN
m=1
value=300f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 20 -280 0 0 {name=l3 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 20 -220 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {CIN bottom plate,
10 fF a unit} 0 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 540 -250 0 0 {name=RB
W=5.73
L=5.29
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 540 -280 0 0 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 540 -220 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -250 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {373 ohm holds X at 0.46 V with 1.24 mA.
It adds 50/373 to F and 2.7 mS to the match.
More would lift VC1 past what its feed can
reach at ss, 1.62 V: MPC1 keeps 80 mV above
Vdsat there, and 41 mV with RB 11% larger} 520 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 -250 0 0 {name=M1
W=120
L=0.15
nf=24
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
C {lab_pin.sym} 1080 -280 0 1 {name=l8 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1040 -250 0 0 {name=l9 sig_type=std_logic lab=VG1}
C {lab_pin.sym} 1080 -220 0 1 {name=l10 sig_type=std_logic lab=X}
C {lab_pin.sym} 1080 -250 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {1.24 mA, 20.4 mS with its body term: with
RB it matches 50 ohm in low gain, and the
cascode takes it to about 18 mS in high gain.
5 um fingers near the density of M2, so the
two gm track over the corners. 0.11 V above
Vdsat at ss, 1.62 V, -40 C} 1040 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 -250 0 0 {name=M1C
W=120
L=0.3
nf=24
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
C {lab_pin.sym} 1600 -280 0 1 {name=l12 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1560 -250 0 0 {name=l13 sig_type=std_logic lab=VC1}
C {lab_pin.sym} 1600 -220 0 1 {name=l14 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1600 -250 0 1 {name=l15 sig_type=std_logic lab=C1}
T {Cascode: without one the load came back
through the output conductance of M1 and the
input fell to about 14 mS in high gain. Deep
n-well, body on source, or VC1 would sit past
its feed at ss, 1.62 V. L 0.3, gm/gds 30 to 40} 1560 -200 0 0 0.2 0.2 {}
C {capa.sym} 2100 -250 0 0 {name=CDW1
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2100 -280 0 0 {name=l16 sig_type=std_logic lab=C1}
C {lab_pin.sym} 2100 -220 0 0 {name=l17 sig_type=std_logic lab=VDD}
T {p-well to deep
n-well of M1C} 2080 -200 0 0 0.2 0.2 {}
C {capa.sym} 2620 -250 0 0 {name=CWC1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2620 -280 0 0 {name=l18 sig_type=std_logic lab=C1}
C {lab_pin.sym} 2620 -220 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {wire} 2600 -200 0 0 0.2 0.2 {}
C {capa.sym} 3140 -250 0 0 {name=CWX
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3140 -280 0 0 {name=l20 sig_type=std_logic lab=X}
C {lab_pin.sym} 3140 -220 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {wire} 3120 -200 0 0 0.2 0.2 {}
T {Common-gate bias} -700 50 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 200 0 0 {name=M1R
W=5
L=0.15
nf=1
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
C {lab_pin.sym} -480 170 0 1 {name=l22 sig_type=std_logic lab=VG1}
C {lab_pin.sym} -520 200 0 0 {name=l23 sig_type=std_logic lab=VG1}
C {lab_pin.sym} -480 230 0 1 {name=l24 sig_type=std_logic lab=XR}
C {lab_pin.sym} -480 200 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {One finger of M1 over 24 times RB,
so 57 uA here puts 1.23 mA in M1} -520 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 200 0 0 {name=RBR
W=5.73
L=151.3
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 20 170 0 0 {name=l26 sig_type=std_logic lab=XR}
C {lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {24 x RB, same width} 0 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 200 0 0 {name=MC1
W=20
L=4
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 170 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 200 0 0 {name=l30 sig_type=std_logic lab=VG1}
C {lab_pin.sym} 560 230 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {7 pF of gate holds VG1 at AC ground} 520 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 200 0 0 {name=M1CR
W=5
L=0.3
nf=1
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
C {lab_pin.sym} 1080 170 0 1 {name=l33 sig_type=std_logic lab=VC1}
C {lab_pin.sym} 1040 200 0 0 {name=l34 sig_type=std_logic lab=VC1}
C {lab_pin.sym} 1080 230 0 1 {name=l35 sig_type=std_logic lab=C1R}
C {lab_pin.sym} 1080 200 0 1 {name=l36 sig_type=std_logic lab=C1R}
T {One finger of M1C, deep n-well} 1040 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1580 200 0 0 {name=RC1R
W=1.41
L=49.77
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1580 170 0 0 {name=l37 sig_type=std_logic lab=C1R}
C {lab_pin.sym} 1580 230 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 200 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {C1 near 0.67 V, 0.2 V across M1
at tt; it scales with RB over the corners} 1560 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MC6
W=10
L=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 170 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 200 0 0 {name=l41 sig_type=std_logic lab=VC1}
C {lab_pin.sym} 2120 230 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 200 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {VC1 decoupling} 2080 250 0 0 0.2 0.2 {}
T {Common source} -700 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 650 0 0 {name=CC2 model=cap_mim_m3_1 W=24.85 L=24.85 MF=16 spiceprefix=X}
C {lab_pin.sym} -500 620 0 0 {name=l44 sig_type=std_logic lab=X}
C {lab_pin.sym} -500 680 0 0 {name=l45 sig_type=std_logic lab=G2}
T {20 pF against about 0.9 pF at G2 passes
96% of X; bottom plate on G2} -520 700 0 0 0.2 0.2 {}
C {capa.sym} 20 650 0 0 {name=CBC2
m=1
value=160f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 20 620 0 0 {name=l46 sig_type=std_logic lab=G2}
C {lab_pin.sym} 20 680 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {CC2 bottom plate} 0 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 540 650 0 0 {name=RG
W=0.35
L=20.48
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 540 620 0 0 {name=l48 sig_type=std_logic lab=VG2}
C {lab_pin.sym} 540 680 0 0 {name=l49 sig_type=std_logic lab=G2}
C {lab_pin.sym} 520 650 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {20 kohm bias feed, 0.2% of
the output noise} 520 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 650 0 0 {name=M2
W=480
L=0.15
nf=96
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
C {lab_pin.sym} 1080 620 0 1 {name=l51 sig_type=std_logic lab=C}
C {lab_pin.sym} 1040 650 0 0 {name=l52 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1080 680 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 650 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {5.8 mA, about 86 mS: 4.2 times the common
gate. Its channel noise is the largest share
of F (gamma near 1.6 in this model), so it takes
the current the budget leaves. 0.9 pF at X} 1040 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 650 0 0 {name=M3
W=400
L=0.25
nf=80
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
C {lab_pin.sym} 1600 620 0 1 {name=l55 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1560 650 0 0 {name=l56 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1600 680 0 1 {name=l57 sig_type=std_logic lab=C}
C {lab_pin.sym} 1600 650 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {Cascode: without it the gate-drain capacitance
of M2 times the drain gain would put about
1.7 pF on X. L 0.25, gm/gds near 40} 1560 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 650 0 0 {name=CTC model=cap_mim_m3_1 W=18.4 L=18.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 620 0 0 {name=l59 sig_type=std_logic lab=C}
C {lab_pin.sym} 2100 680 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {680 fF MIM, bottom plate on VSS. Slows
this cascode node toward the common-gate
path, which halves the curvature of the
output phase error over the band} 2080 700 0 0 0.2 0.2 {}
C {capa.sym} 2620 650 0 0 {name=CWC
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2620 620 0 0 {name=l61 sig_type=std_logic lab=C}
C {lab_pin.sym} 2620 680 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {wire} 2600 700 0 0 0.2 0.2 {}
T {Common-source bias} -700 950 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 1100 0 0 {name=M2R
W=5
L=0.15
nf=1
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
C {lab_pin.sym} -480 1070 0 1 {name=l63 sig_type=std_logic lab=CQ}
C {lab_pin.sym} -520 1100 0 0 {name=l64 sig_type=std_logic lab=VG2}
C {lab_pin.sym} -480 1130 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -480 1100 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {One finger of M2 under a cascode finger,
so its Vds is the main device's C} -520 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 1100 0 0 {name=M3Q
W=4.17
L=0.25
nf=1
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
C {lab_pin.sym} 40 1070 0 1 {name=l67 sig_type=std_logic lab=VG2}
C {lab_pin.sym} 0 1100 0 0 {name=l68 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 40 1130 0 1 {name=l69 sig_type=std_logic lab=CQ}
C {lab_pin.sym} 40 1100 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {M3 density at 58 uA} 0 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1100 0 0 {name=MC2
W=10
L=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 1070 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1100 0 0 {name=l72 sig_type=std_logic lab=VG2}
C {lab_pin.sym} 560 1130 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 1100 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {VG2 decoupling} 520 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 1100 0 0 {name=M3R
W=4.17
L=0.25
nf=1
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
C {lab_pin.sym} 1080 1070 0 1 {name=l75 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1040 1100 0 0 {name=l76 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1080 1130 0 1 {name=l77 sig_type=std_logic lab=CR}
C {lab_pin.sym} 1080 1100 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {M3 density at 58 uA} 1040 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1580 1100 0 0 {name=RCR
W=1.41
L=28.69
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1580 1070 0 0 {name=l79 sig_type=std_logic lab=CR}
C {lab_pin.sym} 1580 1130 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 1100 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {6.9 kohm: C near 0.4 V, 0.32 V above
Vdsat of M2 at ss, 1.62 V, -40 C} 1560 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1100 0 0 {name=MC3
W=10
L=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 1070 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 1100 0 0 {name=l83 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 2120 1130 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1100 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {VCAS decoupling} 2080 1150 0 0 0.2 0.2 {}
T {Loads and sources} -700 1400 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} -500 1550 0 0 {name=RL1
W=0.69
L=24.42
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} -500 1520 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 1580 0 0 {name=l87 sig_type=std_logic lab=DP}
C {lab_pin.sym} -520 1550 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {1.5 kohm as 8 units of 12 kohm. DP reads
1.2 kohm with 283 fF at 434 MHz, a pole
near 470 MHz} -520 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 1550 0 0 {name=RL2
W=0.69
L=24.42
model=res_high_po
spiceprefix=X
mult=24}
C {lab_pin.sym} 20 1520 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1580 0 0 {name=l90 sig_type=std_logic lab=DN}
C {lab_pin.sym} 0 1550 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {24 units, 500 ohm: the ratio that balances
the outputs with M2 at 4.2 times the gm and
the cascode losses of both paths} 0 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 540 1550 0 0 {name=RD1
W=5.73
L=2.47
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 540 1520 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1580 0 0 {name=l93 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 520 1550 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {200 ohm degenerates MP1: 0.04 dB less
noise figure at tt than 150 ohm. At 250 ohm
the loop lost its reach at ss_cold and DP
sagged 15 mV below its level at 150 ohm} 520 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 1550 0 0 {name=MP1
W=80
L=0.5
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1080 1580 0 1 {name=l95 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1040 1550 0 0 {name=l96 sig_type=std_logic lab=VPG1}
C {lab_pin.sym} 1080 1520 0 1 {name=l97 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 1080 1550 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {Carries 0.75 mA that RL1 cannot at 1.07 V.
Low Vt, so VPG1 stays within the error
amplifier's swing at ss, 1.62 V, -40 C,
where it keeps more than 0.1 V above Vdsat} 1040 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1580 1550 0 0 {name=RD2
W=5.73
L=2.47
model=res_high_po
spiceprefix=X
mult=6}
C {lab_pin.sym} 1580 1520 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 1580 0 0 {name=l100 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 1560 1550 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {6 x RD1} 1560 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1550 0 0 {name=MP2
W=480
L=0.5
nf=60
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2120 1580 0 1 {name=l102 sig_type=std_logic lab=DN}
C {lab_pin.sym} 2080 1550 0 0 {name=l103 sig_type=std_logic lab=VPG2}
C {lab_pin.sym} 2120 1520 0 1 {name=l104 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 2120 1550 0 1 {name=l105 sig_type=std_logic lab=VDD}
T {6 x MP1 for 4.2 mA; more than 0.1 V
above Vdsat at ss, 1.62 V, -40 C} 2080 1600 0 0 0.2 0.2 {}
C {capa.sym} 2620 1550 0 0 {name=CWP
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2620 1520 0 0 {name=l106 sig_type=std_logic lab=DP}
C {lab_pin.sym} 2620 1580 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {wire} 2600 1600 0 0 0.2 0.2 {}
C {capa.sym} 3140 1550 0 0 {name=CWN
m=1
value=40f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3140 1520 0 0 {name=l108 sig_type=std_logic lab=DN}
C {lab_pin.sym} 3140 1580 0 0 {name=l109 sig_type=std_logic lab=VSS}
T {wire} 3120 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3660 1550 0 0 {name=CTN model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3660 1520 0 0 {name=l110 sig_type=std_logic lab=DN}
C {lab_pin.sym} 3660 1580 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {77 fF MIM, bottom plate on VSS. Centres
the phase error between ff_hot, where the
MIM reads 11% low, and ss_cold} 3640 1600 0 0 0.2 0.2 {}
T {Followers} -700 1850 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 2000 0 0 {name=MF1
W=96
L=0.15
nf=16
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
C {lab_pin.sym} -480 1970 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -520 2000 0 0 {name=l113 sig_type=std_logic lab=DP}
C {lab_pin.sym} -480 2030 0 1 {name=l114 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -480 2000 0 1 {name=l115 sig_type=std_logic lab=OUTP}
T {Deep n-well, body on source: 0.6 dB more
gain than with the body on VSS. A 22 uA feed
rather than 17 uA: 0.4 dB more gain, less
noise at 930 MHz and a flatter phase error} -520 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 2000 0 0 {name=MF2
W=96
L=0.15
nf=16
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
C {lab_pin.sym} 40 1970 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 2000 0 0 {name=l117 sig_type=std_logic lab=DN}
C {lab_pin.sym} 40 2030 0 1 {name=l118 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 40 2000 0 1 {name=l119 sig_type=std_logic lab=OUTN}
T {as MF1} 0 2050 0 0 0.2 0.2 {}
C {capa.sym} 540 2000 0 0 {name=CDWP
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 540 1970 0 0 {name=l120 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 540 2030 0 0 {name=l121 sig_type=std_logic lab=VDD}
T {p-well to
deep n-well} 520 2050 0 0 0.2 0.2 {}
C {capa.sym} 1060 2000 0 0 {name=CDWN
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1060 1970 0 0 {name=l122 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1060 2030 0 0 {name=l123 sig_type=std_logic lab=VDD}
T {p-well to
deep n-well} 1040 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 2000 0 0 {name=MS1
W=240
L=0.5
nf=120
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
C {lab_pin.sym} 1600 1970 0 1 {name=l124 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1560 2000 0 0 {name=l125 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 1600 2030 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 2000 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {60 times MSR, in 2 um fingers; 0.12 V
above Vdsat at ss, 1.62 V, -40 C with
the source at 0.23 V} 1560 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2000 0 0 {name=MS2
W=240
L=0.5
nf=120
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
C {lab_pin.sym} 2120 1970 0 1 {name=l128 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2080 2000 0 0 {name=l129 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 2120 2030 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 2000 0 1 {name=l131 sig_type=std_logic lab=VSS}
T {as MS1} 2080 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 2000 0 0 {name=MSR
W=4
L=0.5
nf=2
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
C {lab_pin.sym} 2640 1970 0 1 {name=l132 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 2600 2000 0 0 {name=l133 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 2640 2030 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 2000 0 1 {name=l135 sig_type=std_logic lab=VSS}
T {two sink fingers at 22 uA} 2600 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3140 2000 0 0 {name=MC4
W=10
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3160 1970 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 2000 0 0 {name=l137 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 3160 2030 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3160 2000 0 1 {name=l139 sig_type=std_logic lab=VSS}
T {VBF decoupling} 3120 2050 0 0 0.2 0.2 {}
C {capa.sym} 3660 2000 0 0 {name=CWOP
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3660 1970 0 0 {name=l140 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 3660 2030 0 0 {name=l141 sig_type=std_logic lab=VSS}
T {wire} 3640 2050 0 0 0.2 0.2 {}
C {capa.sym} 4180 2000 0 0 {name=CWON
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4180 1970 0 0 {name=l142 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 4180 2030 0 0 {name=l143 sig_type=std_logic lab=VSS}
T {wire} 4160 2050 0 0 0.2 0.2 {}
T {Low gain} -700 2300 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} -500 2450 0 0 {name=RSH1
W=2.85
L=4.55
model=res_high_po
spiceprefix=X
mult=8}
C {lab_pin.sym} -500 2420 0 0 {name=l144 sig_type=std_logic lab=DP}
C {lab_pin.sym} -500 2480 0 0 {name=l145 sig_type=std_logic lab=T1}
C {lab_pin.sym} -520 2450 0 0 {name=l146 sig_type=std_logic lab=VSS}
T {80 ohm as 8 units: with CS1 it lowers
the load for 18 dB less gain at 434 MHz.
2.85 um wide: half the poly capacitance of
5.73 um, which put about 60 fF on DP, for
1.1 dB more gain at 930 MHz} -520 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 2450 0 0 {name=CS1 model=cap_mim_m3_1 W=24.85 L=24.85 MF=6 spiceprefix=X}
C {lab_pin.sym} 20 2420 0 0 {name=l147 sig_type=std_logic lab=T1}
C {lab_pin.sym} 20 2480 0 0 {name=l148 sig_type=std_logic lab=B1}
T {7.4 pF keeps DP at its DC in both modes.
Bottom plate on the switch side, so the
high-gain load sees it only through CS1} 0 2500 0 0 0.2 0.2 {}
C {capa.sym} 540 2450 0 0 {name=CBB1
m=1
value=60f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 540 2420 0 0 {name=l149 sig_type=std_logic lab=B1}
C {lab_pin.sym} 540 2480 0 0 {name=l150 sig_type=std_logic lab=VSS}
T {CS1 bottom plate} 520 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 2450 0 0 {name=MSW1
W=30
L=0.15
nf=6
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
C {lab_pin.sym} 1080 2420 0 1 {name=l151 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1040 2450 0 0 {name=l152 sig_type=std_logic lab=LG}
C {lab_pin.sym} 1080 2480 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 2450 0 1 {name=l154 sig_type=std_logic lab=VSS}
T {At VSS, so its gate has all of VDD;
21 ohm on, in series with RSH1} 1040 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1580 2450 0 0 {name=RSH2
W=2.85
L=4.55
model=res_high_po
spiceprefix=X
mult=32}
C {lab_pin.sym} 1580 2420 0 0 {name=l155 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1580 2480 0 0 {name=l156 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1560 2450 0 0 {name=l157 sig_type=std_logic lab=VSS}
T {32 units: the low-gain ratio, 4.0, is
set apart from the load ratio, because
the shunts swamp what does not scale.
2.85 um wide, as RSH1} 1560 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2450 0 0 {name=CS2 model=cap_mim_m3_1 W=24.85 L=24.85 MF=22 spiceprefix=X}
C {lab_pin.sym} 2100 2420 0 0 {name=l158 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2100 2480 0 0 {name=l159 sig_type=std_logic lab=B2}
T {same time constant as CS1} 2080 2500 0 0 0.2 0.2 {}
C {capa.sym} 2620 2450 0 0 {name=CBB2
m=1
value=220f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2620 2420 0 0 {name=l160 sig_type=std_logic lab=B2}
C {lab_pin.sym} 2620 2480 0 0 {name=l161 sig_type=std_logic lab=VSS}
T {CS2 bottom plate} 2600 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3140 2450 0 0 {name=MSW2
W=110
L=0.15
nf=22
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
C {lab_pin.sym} 3160 2420 0 1 {name=l162 sig_type=std_logic lab=B2}
C {lab_pin.sym} 3120 2450 0 0 {name=l163 sig_type=std_logic lab=LG}
C {lab_pin.sym} 3160 2480 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3160 2450 0 1 {name=l165 sig_type=std_logic lab=VSS}
T {22 fingers of MSW1} 3120 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3660 2450 0 0 {name=MIP
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3680 2480 0 1 {name=l166 sig_type=std_logic lab=LG}
C {lab_pin.sym} 3640 2450 0 0 {name=l167 sig_type=std_logic lab=HG}
C {lab_pin.sym} 3680 2420 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3680 2450 0 1 {name=l169 sig_type=std_logic lab=VDD}
T {LG is high in low gain} 3640 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4180 2450 0 0 {name=MIN
W=1
L=0.15
nf=1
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
C {lab_pin.sym} 4200 2420 0 1 {name=l170 sig_type=std_logic lab=LG}
C {lab_pin.sym} 4160 2450 0 0 {name=l171 sig_type=std_logic lab=HG}
C {lab_pin.sym} 4200 2480 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4200 2450 0 1 {name=l173 sig_type=std_logic lab=VSS}
T {Common-mode loop, common-gate side} -700 2750 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} -500 2900 0 0 {name=RSE1
W=0.35
L=52.78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -500 2870 0 0 {name=l174 sig_type=std_logic lab=DP}
C {lab_pin.sym} -500 2930 0 0 {name=l175 sig_type=std_logic lab=VS1}
C {lab_pin.sym} -520 2900 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {50 kohm sense, 3% of the
load noise current on DP} -520 2950 0 0 0.2 0.2 {}
C {capa.sym} 20 2900 0 0 {name=CSE1
m=1
value=100f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 20 2870 0 0 {name=l177 sig_type=std_logic lab=VS1}
C {lab_pin.sym} 20 2930 0 0 {name=l178 sig_type=std_logic lab=VSS}
T {keeps RF off the pair} 0 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 2900 0 0 {name=MEA1
W=2
L=1
nf=1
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
C {lab_pin.sym} 560 2870 0 1 {name=l179 sig_type=std_logic lab=VE1}
C {lab_pin.sym} 520 2900 0 0 {name=l180 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 560 2930 0 1 {name=l181 sig_type=std_logic lab=TE1}
C {lab_pin.sym} 560 2900 0 1 {name=l182 sig_type=std_logic lab=VSS}
T {Low Vt, so the output reaches the
0.46 V that the source gate needs
at ss, 1.62 V, -40 C} 520 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 2900 0 0 {name=MEB1
W=2
L=1
nf=1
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
C {lab_pin.sym} 1080 2870 0 1 {name=l183 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1040 2900 0 0 {name=l184 sig_type=std_logic lab=VS1}
C {lab_pin.sym} 1080 2930 0 1 {name=l185 sig_type=std_logic lab=TE1}
C {lab_pin.sym} 1080 2900 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 2900 0 0 {name=MLA1
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1600 2930 0 1 {name=l187 sig_type=std_logic lab=VE1}
C {lab_pin.sym} 1560 2900 0 0 {name=l188 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1600 2870 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 2900 0 1 {name=l190 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 2900 0 0 {name=MLB1
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2120 2930 0 1 {name=l191 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 2080 2900 0 0 {name=l192 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 2120 2870 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 2900 0 1 {name=l194 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2620 2900 0 0 {name=MTE1
W=1.6
L=1
nf=1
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
C {lab_pin.sym} 2640 2870 0 1 {name=l195 sig_type=std_logic lab=TE1}
C {lab_pin.sym} 2600 2900 0 0 {name=l196 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2640 2930 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 2900 0 1 {name=l198 sig_type=std_logic lab=VSS}
T {3.6 uA: 33 uS, for a crossing
near 3 MHz} 2600 2950 0 0 0.2 0.2 {}
C {vsource.sym} 3140 2900 0 0 {name=VBRK1 value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} 3140 2870 0 0 {name=l199 sig_type=std_logic lab=VE1}
C {lab_pin.sym} 3140 2930 0 0 {name=l200 sig_type=std_logic lab=VPG1}
T {Loop test point, 0 V: the
stability bench opens it here} 3120 2950 0 0 0.2 0.2 {}
C {isource.sym} 3660 2900 0 0 {name=IBRK1 value="dc 0 ac 0"}
C {lab_pin.sym} 3660 2870 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3660 2930 0 0 {name=l202 sig_type=std_logic lab=VPG1}
T {test injection, 0 A} 3640 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4180 2900 0 0 {name=MCC1
W=10
L=4
nf=1
mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4200 2930 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4160 2900 0 0 {name=l204 sig_type=std_logic lab=VPG1}
C {lab_pin.sym} 4200 2870 0 1 {name=l205 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4200 2900 0 1 {name=l206 sig_type=std_logic lab=VDD}
T {4 pF of gate to VDD sets the dominant
pole. Low gain puts CS1 on the drain near
10 MHz, so the loop crosses near 3 MHz} 4160 2950 0 0 0.2 0.2 {}
T {Common-mode loop, common-source side} -700 3200 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} -500 3350 0 0 {name=RSE2
W=0.35
L=52.78
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -500 3320 0 0 {name=l207 sig_type=std_logic lab=DN}
C {lab_pin.sym} -500 3380 0 0 {name=l208 sig_type=std_logic lab=VS2}
C {lab_pin.sym} -520 3350 0 0 {name=l209 sig_type=std_logic lab=VSS}
T {50 kohm sense, 1% of the
load noise current on DN} -520 3400 0 0 0.2 0.2 {}
C {capa.sym} 20 3350 0 0 {name=CSE2
m=1
value=100f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 20 3320 0 0 {name=l210 sig_type=std_logic lab=VS2}
C {lab_pin.sym} 20 3380 0 0 {name=l211 sig_type=std_logic lab=VSS}
T {keeps RF off the pair} 0 3400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 3350 0 0 {name=MEA2
W=2
L=1
nf=1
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
C {lab_pin.sym} 560 3320 0 1 {name=l212 sig_type=std_logic lab=VE2}
C {lab_pin.sym} 520 3350 0 0 {name=l213 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 560 3380 0 1 {name=l214 sig_type=std_logic lab=TE2}
C {lab_pin.sym} 560 3350 0 1 {name=l215 sig_type=std_logic lab=VSS}
T {Low Vt, so the output reaches the
0.46 V that the source gate needs
at ss, 1.62 V, -40 C} 520 3400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 3350 0 0 {name=MEB2
W=2
L=1
nf=1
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
C {lab_pin.sym} 1080 3320 0 1 {name=l216 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 1040 3350 0 0 {name=l217 sig_type=std_logic lab=VS2}
C {lab_pin.sym} 1080 3380 0 1 {name=l218 sig_type=std_logic lab=TE2}
C {lab_pin.sym} 1080 3350 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 3350 0 0 {name=MLA2
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1600 3380 0 1 {name=l220 sig_type=std_logic lab=VE2}
C {lab_pin.sym} 1560 3350 0 0 {name=l221 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 1600 3320 0 1 {name=l222 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 3350 0 1 {name=l223 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 3350 0 0 {name=MLB2
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2120 3380 0 1 {name=l224 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 2080 3350 0 0 {name=l225 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 2120 3320 0 1 {name=l226 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 3350 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2620 3350 0 0 {name=MTE2
W=1.6
L=1
nf=1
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
C {lab_pin.sym} 2640 3320 0 1 {name=l228 sig_type=std_logic lab=TE2}
C {lab_pin.sym} 2600 3350 0 0 {name=l229 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2640 3380 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 3350 0 1 {name=l231 sig_type=std_logic lab=VSS}
T {3.6 uA: 33 uS, for a crossing
near 3 MHz} 2600 3400 0 0 0.2 0.2 {}
C {vsource.sym} 3140 3350 0 0 {name=VBRK2 value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} 3140 3320 0 0 {name=l232 sig_type=std_logic lab=VE2}
C {lab_pin.sym} 3140 3380 0 0 {name=l233 sig_type=std_logic lab=VPG2}
T {Loop test point, 0 V: the
stability bench opens it here} 3120 3400 0 0 0.2 0.2 {}
C {isource.sym} 3660 3350 0 0 {name=IBRK2 value="dc 0 ac 0"}
C {lab_pin.sym} 3660 3320 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3660 3380 0 0 {name=l235 sig_type=std_logic lab=VPG2}
T {test injection, 0 A} 3640 3400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4180 3350 0 0 {name=MCC2
W=10
L=4
nf=1
mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4200 3380 0 1 {name=l236 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4160 3350 0 0 {name=l237 sig_type=std_logic lab=VPG2}
C {lab_pin.sym} 4200 3320 0 1 {name=l238 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4200 3350 0 1 {name=l239 sig_type=std_logic lab=VDD}
T {6 pF: this side has 5 dB
more loop gain} 4160 3400 0 0 0.2 0.2 {}
T {Drain reference and bias} -700 3650 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} -500 3800 0 0 {name=RREF1
W=0.35
L=76.48
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -500 3770 0 0 {name=l240 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 3830 0 0 {name=l241 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -520 3800 0 0 {name=l242 sig_type=std_logic lab=VSS}
T {VREF = 0.6 VDD: 0.97 V at 1.62 V keeps
the follower sinks 0.1 V above Vdsat,
and 0.65 V is left for the sources} -520 3850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 3800 0 0 {name=RREF2
W=0.35
L=115.25
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 20 3770 0 0 {name=l243 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 3830 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 3800 0 0 {name=l245 sig_type=std_logic lab=VSS}
T {108 kohm} 0 3850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 3800 0 0 {name=MC5
W=10
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 3770 0 1 {name=l246 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 3800 0 0 {name=l247 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 560 3830 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 3800 0 1 {name=l249 sig_type=std_logic lab=VSS}
T {VREF decoupling} 520 3850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 3800 0 0 {name=MREF
W=4
L=1
nf=1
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
C {lab_pin.sym} 1080 3770 0 1 {name=l250 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1040 3800 0 0 {name=l251 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1080 3830 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 3800 0 1 {name=l253 sig_type=std_logic lab=VSS}
T {10 uA into IREF} 1040 3850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 3800 0 0 {name=MNP
W=8
L=1
nf=2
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
C {lab_pin.sym} 1600 3770 0 1 {name=l254 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1560 3800 0 0 {name=l255 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1600 3830 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 3800 0 1 {name=l257 sig_type=std_logic lab=VSS}
T {20 uA} 1560 3850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3800 0 0 {name=MPB
W=80
L=2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 3830 0 1 {name=l258 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2080 3800 0 0 {name=l259 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2120 3770 0 1 {name=l260 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 3800 0 1 {name=l261 sig_type=std_logic lab=VDD}
T {0.25 uA/um, L 2: low-Vt feeds at L 0.5
moved by up to 17% with their Vds over the
corners and unbalanced the outputs by 1 dB} 2080 3850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2620 3800 0 0 {name=MPG1
W=230
L=2
nf=23
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2640 3830 0 1 {name=l262 sig_type=std_logic lab=VG1}
C {lab_pin.sym} 2600 3800 0 0 {name=l263 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2640 3770 0 1 {name=l264 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2640 3800 0 1 {name=l265 sig_type=std_logic lab=VDD}
T {57 uA} 2600 3850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3140 3800 0 0 {name=MPC1
W=230
L=2
nf=23
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3160 3830 0 1 {name=l266 sig_type=std_logic lab=VC1}
C {lab_pin.sym} 3120 3800 0 0 {name=l267 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3160 3770 0 1 {name=l268 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3160 3800 0 1 {name=l269 sig_type=std_logic lab=VDD}
T {57 uA; 80 mV above Vdsat at
ss, 1.62 V, -40 C} 3120 3850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3660 3800 0 0 {name=MPG2
W=240
L=2
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3680 3830 0 1 {name=l270 sig_type=std_logic lab=VG2}
C {lab_pin.sym} 3640 3800 0 0 {name=l271 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3680 3770 0 1 {name=l272 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3680 3800 0 1 {name=l273 sig_type=std_logic lab=VDD}
T {60 uA: 24 fingers of MPB, for the
current density of M2} 3640 3850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4180 3800 0 0 {name=MPC
W=230
L=2
nf=23
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4200 3830 0 1 {name=l274 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 4160 3800 0 0 {name=l275 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 4200 3770 0 1 {name=l276 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4200 3800 0 1 {name=l277 sig_type=std_logic lab=VDD}
T {57 uA} 4160 3850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 3800 0 0 {name=MPF
W=90
L=2
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4720 3830 0 1 {name=l278 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 4680 3800 0 0 {name=l279 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 4720 3770 0 1 {name=l280 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4720 3800 0 1 {name=l281 sig_type=std_logic lab=VDD}
T {22 uA} 4680 3850 0 0 0.2 0.2 {}
