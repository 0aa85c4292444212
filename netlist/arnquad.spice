* Arnquad top cell

.include tia.spice

* Wiring between cells, estimated and equal for each phase. The drawn cells extract
* only their own wires, so these stay when a cell's layout replaces its schematic.
.subckt arnquad_wiring r0 r90 r180 r270 m0 m90 m180 m270 p0 p90 p180 p270 ai_p ai_n aq_p aq_n VSS

* filter outputs to the follower gates
cr0 r0 VSS 10f
cr90 r90 VSS 10f
cr180 r180 VSS 10f
cr270 r270 VSS 10f

* coupling capacitors to four switch drains each
cm0 m0 VSS 20f
cm90 m90 VSS 20f
cm180 m180 VSS 20f
cm270 m270 VSS 20f

* LO lines from each driver to four gates
cp0 p0 VSS 30f
cp90 p90 VSS 30f
cp180 p180 VSS 30f
cp270 p270 VSS 30f

* switches to the amplifier inputs
cai_p ai_p VSS 20f
cai_n ai_n VSS 20f
caq_p aq_p VSS 20f
caq_n aq_n VSS 20f
.ends arnquad_wiring

.subckt arnquad VDD VSS RFP RFN LO0 LO90 LO180 LO270 IREF IP IN QP QN

* RF quadrature and followers
xppf RFP RFN r0 r90 r180 r270 vb VSS ppf
xsf0 VDD VSS r0 m0 vbn sf_buffer
xsf90 VDD VSS r90 m90 vbn sf_buffer
xsf180 VDD VSS r180 m180 vbn sf_buffer
xsf270 VDD VSS r270 m270 vbn sf_buffer

* LO drivers and switches
xdrv0 VDD VSS LO0 p0 lo_driver
xdrv90 VDD VSS LO90 p90 lo_driver
xdrv180 VDD VSS LO180 p180 lo_driver
xdrv270 VDD VSS LO270 p270 lo_driver
xmix m0 m90 m180 m270 p0 p90 p180 p270 ai_p ai_n aq_p aq_n VSS mixer_core

* Wiring between the cells
xwire r0 r90 r180 r270 m0 m90 m180 m270 p0 p90 p180 p270 ai_p ai_n aq_p aq_n VSS arnquad_wiring

* Amplifiers and bias
xtiai VDD VSS ai_p ai_n IP IN vcm vbp vbpc vbnc tia
xtiaq VDD VSS aq_p aq_n QP QN vcm vbp vbpc vbnc tia
xbias VDD VSS IREF vb vcm vbn vbp vbpc vbnc bias

* Decoupling beside the LO drivers, about 50 pF of thin-oxide gate
xdecap VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=30 nf=1 m=50
.ends
