v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode feedback} -700 -700 0 0 0.5 0.5 {}
C {iopin.sym} -700 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -520 0 0 {name=p3 lab=OUTP}
C {ipin.sym} -700 -480 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -700 -440 0 0 {name=p5 lab=VCM}
C {opin.sym} -700 -400 0 0 {name=p6 lab=CMC}
C {ipin.sym} -700 -360 0 0 {name=p7 lab=VBP}
C {ipin.sym} -700 -320 0 0 {name=p8 lab=VBNC}
C {sky130_fd_pr/res_high_po.sym} -300 -300 0 0 {name=RSP
W=0.35
L=49.3
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -300 -330 0 1 {name=l1 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -300 -270 0 1 {name=l2 sig_type=std_logic lab=CMS}
C {lab_pin.sym} -320 -300 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -100 -300 0 0 {name=RSN
W=0.35
L=49.3
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -100 -330 0 1 {name=l4 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -100 -270 0 1 {name=l5 sig_type=std_logic lab=CMS}
C {lab_pin.sym} -120 -300 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {50 kohm sense} -120 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -50 0 0 {name=CSP model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 -80 0 0 {name=l7 sig_type=std_logic lab=CMS}
C {lab_pin.sym} -300 -20 0 0 {name=l8 sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -50 0 0 {name=CSN model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 -80 0 0 {name=l9 sig_type=std_logic lab=CMS}
C {lab_pin.sym} -100 -20 0 0 {name=l10 sig_type=std_logic lab=OUTN}
T {0.3 pF cancels the sense pole,\nbottom plate on the output} -120 0 0 0 0.2 0.2 {}
C {capa.sym} -300 150 0 0 {name=CBP
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -300 120 0 0 {name=l11 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -300 180 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {bottom plate} -285 190 0 0 0.2 0.2 {}
C {capa.sym} -150 150 0 0 {name=CBN
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -150 120 0 0 {name=l13 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -150 180 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {bottom plate} -135 190 0 0 0.2 0.2 {}
T {VBNC has no load here} -700 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MTA
L=1
W=285
nf=28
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
C {lab_pin.sym} 320 -630 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -600 0 0 {name=l16 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 -570 0 1 {name=l17 sig_type=std_logic lab=SA}
C {lab_pin.sym} 320 -600 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -600 0 0 {name=MTB
L=1
W=285
nf=28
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
C {lab_pin.sym} 720 -630 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -600 0 0 {name=l20 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 720 -570 0 1 {name=l21 sig_type=std_logic lab=SB}
C {lab_pin.sym} 720 -600 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {162 uA each, split tails keep the DC\ndrop off RDEG; 10 um fingers and L 1\nas the OTA tail, so a load stays\nfour replicas} 680 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -500 0 0 {name=RDEG
W=1
L=14.3
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 -530 0 1 {name=l23 sig_type=std_logic lab=SA}
C {lab_pin.sym} 500 -470 0 1 {name=l24 sig_type=std_logic lab=SB}
C {lab_pin.sym} 480 -500 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {5 kohm} 520 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -800 0 0 {name=CDEG model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -830 0 0 {name=l26 sig_type=std_logic lab=SA}
C {lab_pin.sym} 500 -770 0 0 {name=l27 sig_type=std_logic lab=SB}
T {1 pF across RDEG raises the error\npair gm above 30 MHz, a phase lead\nat the common-mode crossing} 480 -750 0 0 0.2 0.2 {}
C {capa.sym} 700 -800 0 0 {name=CBDEG
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 700 -830 0 0 {name=l28 sig_type=std_logic lab=SB}
C {lab_pin.sym} 700 -770 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {bottom plate} 715 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -350 0 0 {name=MEA
L=0.5
W=80
nf=8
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
C {lab_pin.sym} 320 -380 0 1 {name=l30 sig_type=std_logic lab=SA}
C {lab_pin.sym} 280 -350 0 0 {name=l31 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 320 -320 0 1 {name=l32 sig_type=std_logic lab=FR}
C {lab_pin.sym} 320 -350 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -350 0 0 {name=MEB
L=0.5
W=80
nf=8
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
C {lab_pin.sym} 720 -380 0 1 {name=l34 sig_type=std_logic lab=SB}
C {lab_pin.sym} 680 -350 0 0 {name=l35 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 720 -320 0 1 {name=l36 sig_type=std_logic lab=DB}
C {lab_pin.sym} 720 -350 0 1 {name=l37 sig_type=std_logic lab=VDD}
T {body on VDD keeps it saturated\nwith its drain on FR} 680 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=MPB
L=1
W=6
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
C {lab_pin.sym} 1020 -630 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -600 0 0 {name=l39 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1020 -570 0 1 {name=l40 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1020 -600 0 1 {name=l41 sig_type=std_logic lab=VDD}
T {4 uA keeps MCG on; with the outputs\nat VDD the loads fall to 4 x this,\nhalf the lift current} 980 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -350 0 0 {name=MCG
L=0.15
W=30
nf=2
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
C {lab_pin.sym} 1020 -380 0 1 {name=l42 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 980 -350 0 0 {name=l43 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1020 -320 0 1 {name=l44 sig_type=std_logic lab=FR}
C {lab_pin.sym} 1020 -350 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {drops FR a low-Vt Vgs under CMC,\nso the replica stays saturated\ndown to MPB's current} 980 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MRC
L=1
W=50
nf=5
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
C {lab_pin.sym} 320 70 0 1 {name=l46 sig_type=std_logic lab=FR}
C {lab_pin.sym} 280 100 0 0 {name=l47 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 320 130 0 1 {name=l48 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 320 100 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {a quarter of a load, same fingers} 280 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 250 0 0 {name=RRC
W=5.73
L=41.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 220 0 1 {name=l50 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 320 280 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 250 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {four load resistors: 4 L plus\nthree heads} 340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MDB
L=1
W=50
nf=5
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
C {lab_pin.sym} 720 70 0 1 {name=l53 sig_type=std_logic lab=DB}
C {lab_pin.sym} 680 100 0 0 {name=l54 sig_type=std_logic lab=DB}
C {lab_pin.sym} 720 130 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 100 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {balances the MEB drain} 680 150 0 0 0.2 0.2 {}
C {capa.sym} 1300 -300 0 0 {name=CWS
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1300 -330 0 0 {name=l57 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 1300 -270 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {wire load} 1315 -260 0 0 0.2 0.2 {}
C {capa.sym} 1450 -300 0 0 {name=CWC
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1450 -330 0 0 {name=l59 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1450 -270 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {wire to both loads} 1465 -260 0 0 0.2 0.2 {}
C {capa.sym} 1600 -300 0 0 {name=CWF
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1600 -330 0 0 {name=l61 sig_type=std_logic lab=FR}
C {lab_pin.sym} 1600 -270 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {wire load} 1615 -260 0 0 0.2 0.2 {}
