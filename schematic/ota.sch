v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage OTA with a PMOS input pair on NMOS loads} -700 -700 0 0 0.5 0.5 {}
C {iopin.sym} -700 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -520 0 0 {name=p3 lab=INP}
C {ipin.sym} -700 -480 0 0 {name=p4 lab=INN}
C {opin.sym} -700 -440 0 0 {name=p5 lab=OUTP}
C {opin.sym} -700 -400 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -700 -360 0 0 {name=p7 lab=CMC}
C {ipin.sym} -700 -320 0 0 {name=p8 lab=VBP}
C {ipin.sym} -700 -280 0 0 {name=p9 lab=VBPC}
C {ipin.sym} -700 -240 0 0 {name=p10 lab=VBNC}
T {VBPC and VBNC have no load here} -700 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MTAIL
L=1
W=2200
nf=220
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
C {lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -570 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {1.26 mA; L 1 as every first-stage and CMFB\nsource on VBP, which halves the output\nconductance that feeds the common-mode loop} -20 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -400 0 0 {name=MINP
L=1
W=2800
nf=280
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
C {lab_pin.sym} -180 -430 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -220 -400 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} -180 -370 0 1 {name=l7 sig_type=std_logic lab=XP}
C {lab_pin.sym} -180 -400 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=MINN
L=1
W=2800
nf=280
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
C {lab_pin.sym} 220 -430 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 -400 0 0 {name=l10 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220 -370 0 1 {name=l11 sig_type=std_logic lab=XN}
C {lab_pin.sym} 220 -400 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {low Vt for tail headroom at ss cold,\n0.22 uA/um for gm/I near 15, L 1 for\nfirst-stage gain, body on VDD lifts the\ntail so the drains keep 0.17 V at ff hot} 180 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MLIFTP
L=1
W=42
nf=5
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
C {lab_pin.sym} 620 -630 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -600 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 -570 0 1 {name=l15 sig_type=std_logic lab=XP}
C {lab_pin.sym} 620 -600 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=MLIFTN
L=1
W=42
nf=5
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
C {lab_pin.sym} 920 -630 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -600 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 -570 0 1 {name=l19 sig_type=std_logic lab=XN}
C {lab_pin.sym} 920 -600 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {24 uA: lifts X when the outputs start at\nVDD, against the 15 uA the loads keep then.\nWith the keeper it holds the outputs within\n3 mV of VCM, which power-up settling needs} 880 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=MKEEPP
L=4
W=1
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
C {lab_pin.sym} 620 -430 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l76 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 -370 0 1 {name=l77 sig_type=std_logic lab=XP}
C {lab_pin.sym} 620 -400 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -400 0 0 {name=MKEEPN
L=4
W=1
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
C {lab_pin.sym} 920 -430 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -400 0 0 {name=l80 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 -370 0 1 {name=l81 sig_type=std_logic lab=XN}
C {lab_pin.sym} 920 -400 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {keeper, 2 to 5 uA: low Vt, so it conducts\nbefore the regular devices as the supply\nrises and X never leaves the outputs at\nVDD, a branch on which the operating point\nsearch was lost below 1.2 V at ss cold} 880 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MLOADP
L=1
W=200
nf=20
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
C {lab_pin.sym} -180 -30 0 1 {name=l21 sig_type=std_logic lab=XP}
C {lab_pin.sym} -220 0 0 0 {name=l22 sig_type=std_logic lab=CMC}
C {lab_pin.sym} -180 30 0 1 {name=l23 sig_type=std_logic lab=SLP}
C {lab_pin.sym} -180 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MLOADN
L=1
W=200
nf=20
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
C {lab_pin.sym} 220 -30 0 1 {name=l25 sig_type=std_logic lab=XN}
C {lab_pin.sym} 180 0 0 0 {name=l26 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 220 30 0 1 {name=l27 sig_type=std_logic lab=SLN}
C {lab_pin.sym} 220 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {660 uA on CMC, 10 um fingers as the\nreplica; 200 um2, as a larger gate\nslows the CMC pole} 180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -180 150 0 0 {name=RLOADP
W=5.73
L=9.58
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -180 120 0 1 {name=l29 sig_type=std_logic lab=SLP}
C {lab_pin.sym} -180 180 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 150 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 220 150 0 0 {name=RLOADN
W=5.73
L=9.58
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 220 120 0 1 {name=l32 sig_type=std_logic lab=SLN}
C {lab_pin.sym} 220 180 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 150 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {600 ohm, 0.4 V: divides the MOS\nnoise and flicker by 1 + gm R, about 5.6} 240 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -600 0 0 {name=MOLP
L=0.5
W=280
nf=56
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
C {lab_pin.sym} 1320 -630 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -600 0 0 {name=l36 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1320 -570 0 1 {name=l37 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1320 -600 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=MOLN
L=0.5
W=280
nf=56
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
C {lab_pin.sym} 1620 -630 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -600 0 0 {name=l40 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1620 -570 0 1 {name=l41 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1620 -600 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {560 uA, 28 x the VBP diode} 1580 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=MOP
L=0.3
W=70
nf=7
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
C {lab_pin.sym} 1320 -230 0 1 {name=l43 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1280 -200 0 0 {name=l44 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1320 -170 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -200 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=MON
L=0.3
W=70
nf=7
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
C {lab_pin.sym} 1620 -230 0 1 {name=l47 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1580 -200 0 0 {name=l48 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1620 -170 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -200 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {gm near 7 mS for the output pole} 1580 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 100 0 0 {name=RZP
W=5.73
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 70 0 1 {name=l51 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1300 130 0 1 {name=l52 sig_type=std_logic lab=ZP}
C {lab_pin.sym} 1280 100 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 100 0 0 {name=RZN
W=5.73
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 70 0 1 {name=l54 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1600 130 0 1 {name=l55 sig_type=std_logic lab=ZN}
C {lab_pin.sym} 1580 100 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {680 ohm, zero near 100 MHz} 1620 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 300 0 0 {name=CCP model=cap_mim_m3_1 W=38.1 L=38.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 270 0 0 {name=l57 sig_type=std_logic lab=ZP}
C {lab_pin.sym} 1300 330 0 0 {name=l58 sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=CCN model=cap_mim_m3_1 W=38.1 L=38.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l59 sig_type=std_logic lab=ZN}
C {lab_pin.sym} 1600 330 0 0 {name=l60 sig_type=std_logic lab=OUTN}
T {2.9 pF, scaled with the pair gm,\ndifferential crossing 45 to 80 MHz,\nbottom plate on the output} 1580 350 0 0 0.2 0.2 {}
C {capa.sym} 1300 500 0 0 {name=CBP
m=1
value=60f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1300 470 0 0 {name=l61 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1300 530 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {bottom plate} 1315 540 0 0 0.2 0.2 {}
C {capa.sym} 1450 500 0 0 {name=CBN
m=1
value=60f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1450 470 0 0 {name=l63 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1450 530 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {bottom plate} 1465 540 0 0 0.2 0.2 {}
C {capa.sym} 0 300 0 0 {name=CWXP
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 270 0 0 {name=l65 sig_type=std_logic lab=XP}
C {lab_pin.sym} 0 330 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {wire load} 15 340 0 0 0.2 0.2 {}
C {capa.sym} 150 300 0 0 {name=CWXN
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 150 270 0 0 {name=l67 sig_type=std_logic lab=XN}
C {lab_pin.sym} 150 330 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {wire load} 165 340 0 0 0.2 0.2 {}
C {capa.sym} 600 300 0 0 {name=CWT
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 600 270 0 0 {name=l69 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 600 330 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {wire load} 615 340 0 0 0.2 0.2 {}
C {capa.sym} 750 300 0 0 {name=CWOP
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 750 270 0 0 {name=l71 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 750 330 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {wire load} 765 340 0 0 0.2 0.2 {}
C {capa.sym} 900 300 0 0 {name=CWON
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 900 270 0 0 {name=l73 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 900 330 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {wire load} 915 340 0 0 0.2 0.2 {}
