v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RC polyphase filter} -560 -300 0 0 0.6 0.6 {}
T {MIM bottom plates and wiring come from the extracted layout} -560 -230 0 0 0.3 0.3 {}
C {ipin.sym} -560 200 0 0 {name=p1 lab=RFP}
C {ipin.sym} -560 1000 0 0 {name=p2 lab=RFN}
C {opin.sym} 3100 0 0 0 {name=p3 lab=R0}
C {opin.sym} 3100 400 0 0 {name=p4 lab=R90}
C {opin.sym} 3100 800 0 0 {name=p5 lab=R180}
C {opin.sym} 3100 1200 0 0 {name=p6 lab=R270}
C {ipin.sym} 3360 1400 0 0 {name=p7 lab=VB}
C {iopin.sym} -560 1600 0 0 {name=p8 lab=VSS}
N -560 200 -430 200 {lab=RFP}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 200 1 0 {name=CINP model=cap_mim_m3_1 W=24.85 L=24.85 MF=8 spiceprefix=X}
T {10 pF as 8 x 1.25 pF,
MIM sides stay under 30 um} -460 240 0 0 0.2 0.2 {}
N -370 200 -200 200 {lab=in_p}
C {lab_pin.sym} -300 200 0 1 {name=l9 lab=in_p}
N -200 0 -200 200 {lab=in_p}
N -200 200 -200 400 {lab=in_p}
N -200 0 170 0 {lab=in_p}
N -200 400 170 400 {lab=in_p}
N -560 1000 -430 1000 {lab=RFN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 1000 1 0 {name=CINN model=cap_mim_m3_1 W=24.85 L=24.85 MF=8 spiceprefix=X}
T {10 pF as 8 x 1.25 pF,
MIM sides stay under 30 um} -460 1040 0 0 0.2 0.2 {}
N -370 1000 -200 1000 {lab=in_n}
C {lab_pin.sym} -300 1000 0 1 {name=l14 lab=in_n}
N -200 800 -200 1000 {lab=in_n}
N -200 1000 -200 1200 {lab=in_n}
N -200 800 170 800 {lab=in_n}
N -200 1200 170 1200 {lab=in_n}
T {Stage 1, 1210 MHz} 140 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 1 0 {name=R1_0 W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -20 0 0 {name=l19 lab=VSS}
N 230 0 970 0 {lab=s1_0}
C {lab_pin.sym} 300 0 0 1 {name=l20 lab=s1_0}
T {200 ohm, 5.73 um wide, L
counts the 59 ohm head} 140 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 130 0 0 {name=C1_0 model=cap_mim_m3_1 W=18.02 L=18.02 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 100 0 0 {name=l21 lab=s1_0}
C {lab_pin.sym} 360 160 0 0 {name=l22 lab=in_n}
T {0.66 pF for the
1210 MHz pole} 380 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 400 1 0 {name=R1_90 W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 380 0 0 {name=l27 lab=VSS}
N 230 400 970 400 {lab=s1_90}
C {lab_pin.sym} 300 400 0 1 {name=l28 lab=s1_90}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 530 0 0 {name=C1_90 model=cap_mim_m3_1 W=18.02 L=18.02 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 500 0 0 {name=l29 lab=s1_90}
C {lab_pin.sym} 360 560 0 0 {name=l30 lab=in_p}
C {sky130_fd_pr/res_high_po.sym} 200 800 1 0 {name=R1_180 W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 780 0 0 {name=l35 lab=VSS}
N 230 800 970 800 {lab=s1_180}
C {lab_pin.sym} 300 800 0 1 {name=l36 lab=s1_180}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 930 0 0 {name=C1_180 model=cap_mim_m3_1 W=18.02 L=18.02 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 900 0 0 {name=l37 lab=s1_180}
C {lab_pin.sym} 360 960 0 0 {name=l38 lab=in_p}
C {sky130_fd_pr/res_high_po.sym} 200 1200 1 0 {name=R1_270 W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1180 0 0 {name=l43 lab=VSS}
N 230 1200 970 1200 {lab=s1_270}
C {lab_pin.sym} 300 1200 0 1 {name=l44 lab=s1_270}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1330 0 0 {name=C1_270 model=cap_mim_m3_1 W=18.02 L=18.02 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 1300 0 0 {name=l45 lab=s1_270}
C {lab_pin.sym} 360 1360 0 0 {name=l46 lab=in_n}
T {Stage 2, 695 MHz} 940 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 1000 0 1 0 {name=R2_0 W=5.73 L=4.37 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -20 0 0 {name=l51 lab=VSS}
N 1030 0 1770 0 {lab=s2_0}
C {lab_pin.sym} 1100 0 0 1 {name=l52 lab=s2_0}
T {320 ohm, 5.73 um wide, L
counts the 59 ohm head} 940 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 130 0 0 {name=C2_0 model=cap_mim_m3_1 W=18.82 L=18.82 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 100 0 0 {name=l53 lab=s2_0}
C {lab_pin.sym} 1160 160 0 0 {name=l54 lab=s1_270}
T {0.72 pF for the
695 MHz pole} 1180 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 400 1 0 {name=R2_90 W=5.73 L=4.37 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 380 0 0 {name=l59 lab=VSS}
N 1030 400 1770 400 {lab=s2_90}
C {lab_pin.sym} 1100 400 0 1 {name=l60 lab=s2_90}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 530 0 0 {name=C2_90 model=cap_mim_m3_1 W=18.82 L=18.82 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 500 0 0 {name=l61 lab=s2_90}
C {lab_pin.sym} 1160 560 0 0 {name=l62 lab=s1_0}
C {sky130_fd_pr/res_high_po.sym} 1000 800 1 0 {name=R2_180 W=5.73 L=4.37 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 780 0 0 {name=l67 lab=VSS}
N 1030 800 1770 800 {lab=s2_180}
C {lab_pin.sym} 1100 800 0 1 {name=l68 lab=s2_180}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 930 0 0 {name=C2_180 model=cap_mim_m3_1 W=18.82 L=18.82 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 900 0 0 {name=l69 lab=s2_180}
C {lab_pin.sym} 1160 960 0 0 {name=l70 lab=s1_90}
C {sky130_fd_pr/res_high_po.sym} 1000 1200 1 0 {name=R2_270 W=5.73 L=4.37 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1180 0 0 {name=l75 lab=VSS}
N 1030 1200 1770 1200 {lab=s2_270}
C {lab_pin.sym} 1100 1200 0 1 {name=l76 lab=s2_270}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 1330 0 0 {name=C2_270 model=cap_mim_m3_1 W=18.82 L=18.82 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 1300 0 0 {name=l77 lab=s2_270}
C {lab_pin.sym} 1160 1360 0 0 {name=l78 lab=s1_180}
T {Stage 3, 400 MHz} 1740 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 1 0 {name=R3_0 W=5.73 L=7.72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -20 0 0 {name=l83 lab=VSS}
N 1830 0 2570 0 {lab=s3_0}
C {lab_pin.sym} 1900 0 0 1 {name=l84 lab=s3_0}
T {510 ohm, 5.73 um wide, L
counts the 59 ohm head} 1740 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 130 0 0 {name=C3_0 model=cap_mim_m3_1 W=19.6 L=19.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1960 100 0 0 {name=l85 lab=s3_0}
C {lab_pin.sym} 1960 160 0 0 {name=l86 lab=s2_270}
T {0.78 pF for the
400 MHz pole} 1980 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 400 1 0 {name=R3_90 W=5.73 L=7.72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 380 0 0 {name=l91 lab=VSS}
N 1830 400 2570 400 {lab=s3_90}
C {lab_pin.sym} 1900 400 0 1 {name=l92 lab=s3_90}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 530 0 0 {name=C3_90 model=cap_mim_m3_1 W=19.6 L=19.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1960 500 0 0 {name=l93 lab=s3_90}
C {lab_pin.sym} 1960 560 0 0 {name=l94 lab=s2_0}
C {sky130_fd_pr/res_high_po.sym} 1800 800 1 0 {name=R3_180 W=5.73 L=7.72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 780 0 0 {name=l99 lab=VSS}
N 1830 800 2570 800 {lab=s3_180}
C {lab_pin.sym} 1900 800 0 1 {name=l100 lab=s3_180}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 930 0 0 {name=C3_180 model=cap_mim_m3_1 W=19.6 L=19.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1960 900 0 0 {name=l101 lab=s3_180}
C {lab_pin.sym} 1960 960 0 0 {name=l102 lab=s2_90}
C {sky130_fd_pr/res_high_po.sym} 1800 1200 1 0 {name=R3_270 W=5.73 L=7.72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1180 0 0 {name=l107 lab=VSS}
N 1830 1200 2570 1200 {lab=s3_270}
C {lab_pin.sym} 1900 1200 0 1 {name=l108 lab=s3_270}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 1330 0 0 {name=C3_270 model=cap_mim_m3_1 W=19.6 L=19.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1960 1300 0 0 {name=l109 lab=s3_270}
C {lab_pin.sym} 1960 1360 0 0 {name=l110 lab=s2_180}
T {Stage 4, 230 MHz} 2540 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 2600 0 1 0 {name=R4_0 W=5.73 L=13.19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -20 0 0 {name=l115 lab=VSS}
N 2630 0 3100 0 {lab=R0}
C {lab_pin.sym} 2700 0 0 1 {name=l116 lab=R0}
T {820 ohm, 5.73 um wide, L
counts the 59 ohm head} 2540 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 130 0 0 {name=C4_0 model=cap_mim_m3_1 W=20.34 L=20.34 MF=1 spiceprefix=X}
C {lab_pin.sym} 2760 100 0 0 {name=l117 lab=R0}
C {lab_pin.sym} 2760 160 0 0 {name=l118 lab=s3_270}
T {0.84 pF for the
230 MHz pole} 2780 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 400 1 0 {name=R4_90 W=5.73 L=13.19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 380 0 0 {name=l123 lab=VSS}
N 2630 400 3100 400 {lab=R90}
C {lab_pin.sym} 2700 400 0 1 {name=l124 lab=R90}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 530 0 0 {name=C4_90 model=cap_mim_m3_1 W=20.34 L=20.34 MF=1 spiceprefix=X}
C {lab_pin.sym} 2760 500 0 0 {name=l125 lab=R90}
C {lab_pin.sym} 2760 560 0 0 {name=l126 lab=s3_0}
C {sky130_fd_pr/res_high_po.sym} 2600 800 1 0 {name=R4_180 W=5.73 L=13.19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 780 0 0 {name=l131 lab=VSS}
N 2630 800 3100 800 {lab=R180}
C {lab_pin.sym} 2700 800 0 1 {name=l132 lab=R180}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 930 0 0 {name=C4_180 model=cap_mim_m3_1 W=20.34 L=20.34 MF=1 spiceprefix=X}
C {lab_pin.sym} 2760 900 0 0 {name=l133 lab=R180}
C {lab_pin.sym} 2760 960 0 0 {name=l134 lab=s3_90}
C {sky130_fd_pr/res_high_po.sym} 2600 1200 1 0 {name=R4_270 W=5.73 L=13.19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 1180 0 0 {name=l139 lab=VSS}
N 2630 1200 3100 1200 {lab=R270}
C {lab_pin.sym} 2700 1200 0 1 {name=l140 lab=R270}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 1330 0 0 {name=C4_270 model=cap_mim_m3_1 W=20.34 L=20.34 MF=1 spiceprefix=X}
C {lab_pin.sym} 2760 1300 0 0 {name=l141 lab=R270}
C {lab_pin.sym} 2760 1360 0 0 {name=l142 lab=s3_180}
C {sky130_fd_pr/res_high_po.sym} 3300 130 0 0 {name=RB0 W=0.69 L=41.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3300 100 0 0 {name=l147 lab=R0}
C {lab_pin.sym} 3300 160 0 0 {name=l148 lab=VB}
C {lab_pin.sym} 3280 130 0 0 {name=l149 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3300 530 0 0 {name=RB90 W=0.69 L=41.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3300 500 0 0 {name=l150 lab=R90}
C {lab_pin.sym} 3300 560 0 0 {name=l151 lab=VB}
C {lab_pin.sym} 3280 530 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3300 930 0 0 {name=RB180 W=0.69 L=41.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3300 900 0 0 {name=l153 lab=R180}
C {lab_pin.sym} 3300 960 0 0 {name=l154 lab=VB}
C {lab_pin.sym} 3280 930 0 0 {name=l155 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3300 1330 0 0 {name=RB270 W=0.69 L=41.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3300 1300 0 0 {name=l156 lab=R270}
C {lab_pin.sym} 3300 1360 0 0 {name=l157 lab=VB}
C {lab_pin.sym} 3280 1330 0 0 {name=l158 lab=VSS}
T {20 kohm, 25 times the
last stage, so it hardly
loads the outputs} 3320 175 0 0 0.2 0.2 {}
