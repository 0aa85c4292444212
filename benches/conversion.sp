Arnquad conversion gain and IF bandwidth

.include ../netlist/arnquad.spice
.include instruments.spice

* Eight wanted-side tones, -40 dBm available each; the 2 MHz tone is the bandwidth reference
.param flo=433.92e6 vrf=8.944m settle=0.2u window=0.5u
.param f1=2e6 f2=4e6 f3=8e6 f4=12e6 f5=16e6 f6=20e6 f7=24e6 f8=30e6
.csparam f1={f1}
.csparam f2={f2}
.csparam f3={f3}
.csparam f4={f4}
.csparam f5={f5}
.csparam f6={f6}
.csparam f7={f7}
.csparam f8={f8}
.csparam settle={settle}
.csparam window={window}
.csparam half_source={vrf/2}

* Supply through 1 ohm, reference current into IREF
vsup supply 0 {vdd}
rsup supply vdd 1
iref vdd iref 10u

* Signal and LO
x1 0 p1 0 n1 tone freq={flo+f1} amp={vrf}
x2 p1 p2 n1 n2 tone freq={flo+f2} amp={vrf}
x3 p2 p3 n2 n3 tone freq={flo+f3} amp={vrf}
x4 p3 p4 n3 n4 tone freq={flo+f4} amp={vrf}
x5 p4 p5 n4 n5 tone freq={flo+f5} amp={vrf}
x6 p5 p6 n5 n6 tone freq={flo+f6} amp={vrf}
x7 p6 p7 n6 n7 tone freq={flo+f7} amp={vrf}
x8 p7 srcp n7 srcn tone freq={flo+f8} amp={vrf}
xport srcp srcn rfp rfn rf_port
xlo lo0 lo90 lo180 lo270 lo_source flo={flo} level={vdd}

xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 iref ip in qp qn arnquad
xloadi ip in if_load
xloadq qp qn if_load

* KLU, a relative tolerance of 1e-3 (over the configuration's 1e-4) and a 40 ps ceiling on the step
* cut the time points by 42 to 48% and moved the gain by 0.02 dB and the bandwidth by 0.005 MHz at most.
* A truncation tolerance of 14 (trtol, default 7) cut them by a further 6 to 8% and moved the gain
* by 0.005 dB and the bandwidth by 0.003 MHz at most.
.option klu reltol=1e-3 trtol=14
.tran 10p {settle+window} 0 40p

.control
save ip in qp qn
run
let ichan = v(ip) - v(in)
let qchan = v(qp) - v(qn)
wrdata conversion.dat ichan qchan

* Leave the tones, window and source for the extractor
echo "if_hz_1 $&f1" > conversion.txt
echo "if_hz_2 $&f2" >> conversion.txt
echo "if_hz_3 $&f3" >> conversion.txt
echo "if_hz_4 $&f4" >> conversion.txt
echo "if_hz_5 $&f5" >> conversion.txt
echo "if_hz_6 $&f6" >> conversion.txt
echo "if_hz_7 $&f7" >> conversion.txt
echo "if_hz_8 $&f8" >> conversion.txt
echo "settle_s $&settle" >> conversion.txt
echo "window_s $&window" >> conversion.txt
echo "half_source_v $&half_source" >> conversion.txt
.endc
.end
