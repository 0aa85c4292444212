v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias} -700 -700 0 0 0.5 0.5 {}
C {iopin.sym} -700 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -560 0 0 {name=p2 lab=VSS}
C {iopin.sym} -700 -520 0 0 {name=p3 lab=IREF}
C {opin.sym} -700 -480 0 0 {name=p4 lab=VB}
C {opin.sym} -700 -440 0 0 {name=p5 lab=VCM}
C {opin.sym} -700 -400 0 0 {name=p6 lab=VBN}
C {opin.sym} -700 -360 0 0 {name=p7 lab=VBP}
C {opin.sym} -700 -320 0 0 {name=p8 lab=VBPC}
C {opin.sym} -700 -280 0 0 {name=p9 lab=VBNC}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MREF
L=1
W=4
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
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {10 uA reference} -20 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MN1
L=1
W=8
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
C {lab_pin.sym} 320 170 0 1 {name=l5 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 280 200 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 320 230 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {20 uA} 280 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN2
L=1
W=4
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
C {lab_pin.sym} 620 170 0 1 {name=l9 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 580 200 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 620 230 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {10 uA} 580 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MP0
L=0.5
W=10
nf=2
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
C {lab_pin.sym} 320 -430 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -400 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 -370 0 1 {name=l15 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 -400 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {2 uA/um, the unit of\nevery VBP source} 280 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -500 0 0 {name=RPC
W=0.35
L=34.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -530 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 -470 0 1 {name=l18 sig_type=std_logic lab=PC}
C {lab_pin.sym} 580 -500 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {0.35 V on the load sources} 580 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=MPC
L=0.5
W=5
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
C {lab_pin.sym} 620 -330 0 1 {name=l20 sig_type=std_logic lab=PC}
C {lab_pin.sym} 580 -300 0 0 {name=l21 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 620 -270 0 1 {name=l22 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 620 -300 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {1/5 of the PMOS cascode,\nbody on VDD like it} 580 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MP1
L=0.5
W=10
nf=2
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
C {lab_pin.sym} 920 -430 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -400 0 0 {name=l25 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 -370 0 1 {name=l26 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 -400 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {20 uA} 880 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MVBN
L=0.5
W=4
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
C {lab_pin.sym} 920 -130 0 1 {name=l28 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 880 -100 0 0 {name=l29 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 -70 0 1 {name=l30 sig_type=std_logic lab=SVBN}
C {lab_pin.sym} 920 -100 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {follower sink diode, 1/50\nof each sink} 700 -50 0 0 0.2 0.2 {}
N 920 -70 920 -30 {lab=SVBN}
C {sky130_fd_pr/res_high_po.sym} 920 0 0 0 {name=RVBN
W=1.41
L=31.3
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 920 30 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 0 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {7.5 kohm, 50 times each sink's\nresistor, so the 1:50 ratio\nholds with the degeneration} 960 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MP2
L=0.5
W=10
nf=2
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
C {lab_pin.sym} 1220 -430 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -400 0 0 {name=l33 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1220 -370 0 1 {name=l34 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1220 -400 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {20 uA} 1180 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -150 0 0 {name=MVB
L=0.15
W=1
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
C {lab_pin.sym} 1220 -180 0 1 {name=l36 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1180 -150 0 0 {name=l37 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1220 -120 0 1 {name=l38 sig_type=std_logic lab=SVB}
C {lab_pin.sym} 1220 -150 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {follower replica near its\ndensity, body effect kept} 1180 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 50 0 0 {name=RVB
W=0.35
L=21.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 20 0 1 {name=l40 sig_type=std_logic lab=SVB}
C {lab_pin.sym} 1200 80 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 50 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {0.4 V, the follower sink Vds} 1180 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MP3
L=0.5
W=5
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
C {lab_pin.sym} 1520 -430 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -400 0 0 {name=l44 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1520 -370 0 1 {name=l45 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1520 -400 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {10 uA} 1480 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -150 0 0 {name=MNC
L=0.5
W=2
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
C {lab_pin.sym} 1520 -180 0 1 {name=l47 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1480 -150 0 0 {name=l48 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1520 -120 0 1 {name=l49 sig_type=std_logic lab=SNC}
C {lab_pin.sym} 1520 -150 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {1/5 of the NMOS cascode} 1480 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 50 0 0 {name=RNC
W=0.35
L=35.7
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 20 0 1 {name=l51 sig_type=std_logic lab=SNC}
C {lab_pin.sym} 1500 80 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 50 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {0.35 V on the sinks\nand their resistors} 1480 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -500 0 0 {name=RCM1
W=1
L=150
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1900 -530 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 -470 0 1 {name=l55 sig_type=std_logic lab=CM3}
C {lab_pin.sym} 1880 -500 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1900 -350 0 0 {name=RCM2
W=1
L=150
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1900 -380 0 1 {name=l57 sig_type=std_logic lab=CM3}
C {lab_pin.sym} 1900 -320 0 1 {name=l58 sig_type=std_logic lab=CM2}
C {lab_pin.sym} 1880 -350 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1900 -200 0 0 {name=RCM3
W=1
L=150
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1900 -230 0 1 {name=l60 sig_type=std_logic lab=CM2}
C {lab_pin.sym} 1900 -170 0 1 {name=l61 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1880 -200 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1900 -50 0 0 {name=RCM4
W=1
L=150
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1900 -80 0 1 {name=l63 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1900 -20 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 -50 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {VDD/4 keeps VCM in 0.4 to 0.5 V\nover the supply, 150 um2 for matching} 1880 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -50 0 0 {name=CCM model=cap_mim_m3_1 W=24.85 L=24.85 MF=32 spiceprefix=X}
C {lab_pin.sym} 2200 -80 0 0 {name=l66 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2200 -20 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {40 pF as 32 x 1.25 pF, bottom plates on VSS.\nWith the 37 kohm divider the pole sits near\n100 kHz, so 1 MHz ripple on VDD reaches VCM\n18 dB lower than with 2 pF. VCM then takes\nabout 5 us to settle after power-up} 2180 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 200 0 0 {name=CVB model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 170 0 0 {name=l68 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2200 230 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {2 pF, quiet VB} 2180 250 0 0 0.2 0.2 {}
C {capa.sym} 2550 200 0 0 {name=CWB
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2550 170 0 0 {name=l70 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2550 230 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {wire to both TIAs} 2565 240 0 0 0.2 0.2 {}
C {capa.sym} 2700 200 0 0 {name=CWBC
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2700 170 0 0 {name=l72 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2700 230 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {wire to both TIAs} 2715 240 0 0 0.2 0.2 {}
C {capa.sym} 2850 200 0 0 {name=CWNC
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2850 170 0 0 {name=l74 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 2850 230 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {wire to both TIAs} 2865 240 0 0 0.2 0.2 {}
