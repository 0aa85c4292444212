v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -880 0 0 {name=p1 lab=R0}
C {ipin.sym} -600 -840 0 0 {name=p2 lab=R90}
C {ipin.sym} -600 -800 0 0 {name=p3 lab=R180}
C {ipin.sym} -600 -760 0 0 {name=p4 lab=R270}
C {ipin.sym} -600 -720 0 0 {name=p5 lab=P0}
C {ipin.sym} -600 -680 0 0 {name=p6 lab=P90}
C {ipin.sym} -600 -640 0 0 {name=p7 lab=P180}
C {ipin.sym} -600 -600 0 0 {name=p8 lab=P270}
C {iopin.sym} -480 -560 0 0 {name=p9 lab=IP}
C {iopin.sym} -480 -520 0 0 {name=p10 lab=IN}
C {iopin.sym} -480 -480 0 0 {name=p11 lab=QP}
C {iopin.sym} -480 -440 0 0 {name=p12 lab=QN}
C {iopin.sym} -480 -400 0 0 {name=p13 lab=VSS}
T {Passive mixer core} -600 -1000 0 0 0.4 0.4 {}
T {P0} 20 -960 0 0 0.3 0.3 {}
T {P90} 240 -960 0 0 0.3 0.3 {}
T {P180} 460 -960 0 0 0.3 0.3 {}
T {P270} 680 -960 0 0 0.3 0.3 {}
T {IP} -140 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -840 0 0 {name=MIP0
L=0.15
W=20
nf=4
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
C {lab_pin.sym} 60 -870 0 1 {name=l14 sig_type=std_logic lab=R0}
N 0 -840 20 -840 {lab=P0}
C {lab_pin.sym} 0 -840 0 0 {name=l15 sig_type=std_logic lab=P0}
C {lab_pin.sym} 60 -810 0 1 {name=l16 sig_type=std_logic lab=IP}
N 60 -840 90 -840 {lab=VSS}
C {lab_pin.sym} 90 -840 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 -840 0 0 {name=MIP90
L=0.15
W=20
nf=4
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
C {lab_pin.sym} 280 -870 0 1 {name=l18 sig_type=std_logic lab=R270}
N 220 -840 240 -840 {lab=P90}
C {lab_pin.sym} 220 -840 0 0 {name=l19 sig_type=std_logic lab=P90}
C {lab_pin.sym} 280 -810 0 1 {name=l20 sig_type=std_logic lab=IP}
N 280 -840 310 -840 {lab=VSS}
C {lab_pin.sym} 310 -840 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 -840 0 0 {name=MIP180
L=0.15
W=20
nf=4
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
C {lab_pin.sym} 500 -870 0 1 {name=l22 sig_type=std_logic lab=R180}
N 440 -840 460 -840 {lab=P180}
C {lab_pin.sym} 440 -840 0 0 {name=l23 sig_type=std_logic lab=P180}
C {lab_pin.sym} 500 -810 0 1 {name=l24 sig_type=std_logic lab=IP}
N 500 -840 530 -840 {lab=VSS}
C {lab_pin.sym} 530 -840 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -840 0 0 {name=MIP270
L=0.15
W=20
nf=4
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
C {lab_pin.sym} 720 -870 0 1 {name=l26 sig_type=std_logic lab=R90}
N 660 -840 680 -840 {lab=P270}
C {lab_pin.sym} 660 -840 0 0 {name=l27 sig_type=std_logic lab=P270}
C {lab_pin.sym} 720 -810 0 1 {name=l28 sig_type=std_logic lab=IP}
N 720 -840 750 -840 {lab=VSS}
C {lab_pin.sym} 750 -840 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {IN} -140 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -640 0 0 {name=MIN0
L=0.15
W=20
nf=4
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
C {lab_pin.sym} 60 -670 0 1 {name=l30 sig_type=std_logic lab=R180}
N 0 -640 20 -640 {lab=P0}
C {lab_pin.sym} 0 -640 0 0 {name=l31 sig_type=std_logic lab=P0}
C {lab_pin.sym} 60 -610 0 1 {name=l32 sig_type=std_logic lab=IN}
N 60 -640 90 -640 {lab=VSS}
C {lab_pin.sym} 90 -640 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 -640 0 0 {name=MIN90
L=0.15
W=20
nf=4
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
C {lab_pin.sym} 280 -670 0 1 {name=l34 sig_type=std_logic lab=R90}
N 220 -640 240 -640 {lab=P90}
C {lab_pin.sym} 220 -640 0 0 {name=l35 sig_type=std_logic lab=P90}
C {lab_pin.sym} 280 -610 0 1 {name=l36 sig_type=std_logic lab=IN}
N 280 -640 310 -640 {lab=VSS}
C {lab_pin.sym} 310 -640 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 -640 0 0 {name=MIN180
L=0.15
W=20
nf=4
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
C {lab_pin.sym} 500 -670 0 1 {name=l38 sig_type=std_logic lab=R0}
N 440 -640 460 -640 {lab=P180}
C {lab_pin.sym} 440 -640 0 0 {name=l39 sig_type=std_logic lab=P180}
C {lab_pin.sym} 500 -610 0 1 {name=l40 sig_type=std_logic lab=IN}
N 500 -640 530 -640 {lab=VSS}
C {lab_pin.sym} 530 -640 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -640 0 0 {name=MIN270
L=0.15
W=20
nf=4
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
C {lab_pin.sym} 720 -670 0 1 {name=l42 sig_type=std_logic lab=R270}
N 660 -640 680 -640 {lab=P270}
C {lab_pin.sym} 660 -640 0 0 {name=l43 sig_type=std_logic lab=P270}
C {lab_pin.sym} 720 -610 0 1 {name=l44 sig_type=std_logic lab=IN}
N 720 -640 750 -640 {lab=VSS}
C {lab_pin.sym} 750 -640 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {QP} -140 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -440 0 0 {name=MQP0
L=0.15
W=20
nf=4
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
C {lab_pin.sym} 60 -470 0 1 {name=l46 sig_type=std_logic lab=R270}
N 0 -440 20 -440 {lab=P0}
C {lab_pin.sym} 0 -440 0 0 {name=l47 sig_type=std_logic lab=P0}
C {lab_pin.sym} 60 -410 0 1 {name=l48 sig_type=std_logic lab=QP}
N 60 -440 90 -440 {lab=VSS}
C {lab_pin.sym} 90 -440 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 -440 0 0 {name=MQP90
L=0.15
W=20
nf=4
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
C {lab_pin.sym} 280 -470 0 1 {name=l50 sig_type=std_logic lab=R180}
N 220 -440 240 -440 {lab=P90}
C {lab_pin.sym} 220 -440 0 0 {name=l51 sig_type=std_logic lab=P90}
C {lab_pin.sym} 280 -410 0 1 {name=l52 sig_type=std_logic lab=QP}
N 280 -440 310 -440 {lab=VSS}
C {lab_pin.sym} 310 -440 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 -440 0 0 {name=MQP180
L=0.15
W=20
nf=4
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
C {lab_pin.sym} 500 -470 0 1 {name=l54 sig_type=std_logic lab=R90}
N 440 -440 460 -440 {lab=P180}
C {lab_pin.sym} 440 -440 0 0 {name=l55 sig_type=std_logic lab=P180}
C {lab_pin.sym} 500 -410 0 1 {name=l56 sig_type=std_logic lab=QP}
N 500 -440 530 -440 {lab=VSS}
C {lab_pin.sym} 530 -440 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -440 0 0 {name=MQP270
L=0.15
W=20
nf=4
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
C {lab_pin.sym} 720 -470 0 1 {name=l58 sig_type=std_logic lab=R0}
N 660 -440 680 -440 {lab=P270}
C {lab_pin.sym} 660 -440 0 0 {name=l59 sig_type=std_logic lab=P270}
C {lab_pin.sym} 720 -410 0 1 {name=l60 sig_type=std_logic lab=QP}
N 720 -440 750 -440 {lab=VSS}
C {lab_pin.sym} 750 -440 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {QN} -140 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -240 0 0 {name=MQN0
L=0.15
W=20
nf=4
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
C {lab_pin.sym} 60 -270 0 1 {name=l62 sig_type=std_logic lab=R90}
N 0 -240 20 -240 {lab=P0}
C {lab_pin.sym} 0 -240 0 0 {name=l63 sig_type=std_logic lab=P0}
C {lab_pin.sym} 60 -210 0 1 {name=l64 sig_type=std_logic lab=QN}
N 60 -240 90 -240 {lab=VSS}
C {lab_pin.sym} 90 -240 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 -240 0 0 {name=MQN90
L=0.15
W=20
nf=4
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
C {lab_pin.sym} 280 -270 0 1 {name=l66 sig_type=std_logic lab=R0}
N 220 -240 240 -240 {lab=P90}
C {lab_pin.sym} 220 -240 0 0 {name=l67 sig_type=std_logic lab=P90}
C {lab_pin.sym} 280 -210 0 1 {name=l68 sig_type=std_logic lab=QN}
N 280 -240 310 -240 {lab=VSS}
C {lab_pin.sym} 310 -240 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 -240 0 0 {name=MQN180
L=0.15
W=20
nf=4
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
C {lab_pin.sym} 500 -270 0 1 {name=l70 sig_type=std_logic lab=R270}
N 440 -240 460 -240 {lab=P180}
C {lab_pin.sym} 440 -240 0 0 {name=l71 sig_type=std_logic lab=P180}
C {lab_pin.sym} 500 -210 0 1 {name=l72 sig_type=std_logic lab=QN}
N 500 -240 530 -240 {lab=VSS}
C {lab_pin.sym} 530 -240 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -240 0 0 {name=MQN270
L=0.15
W=20
nf=4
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
C {lab_pin.sym} 720 -270 0 1 {name=l74 sig_type=std_logic lab=R180}
N 660 -240 680 -240 {lab=P270}
C {lab_pin.sym} 660 -240 0 0 {name=l75 sig_type=std_logic lab=P270}
C {lab_pin.sym} 720 -210 0 1 {name=l76 sig_type=std_logic lab=QN}
N 720 -240 750 -240 {lab=VSS}
C {lab_pin.sym} 750 -240 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {Minimum L for the lowest R on per unit of gate load.
20 um in 4 fingers is about 65 ohm at tt with the channel at VCM,
because the body effect lifts Vt to about 0.79 V.} 0 -20 0 0 0.2 0.2 {}
