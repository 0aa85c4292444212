Arnquad in-band compression and third-order intercept at 433.92 MHz

.include ../netlist/arnquad.spice
.include instruments.spice

* One tone at LO + 4 MHz, or two at LO + 4 and LO + 5 MHz (tones=2), pin dBm available each.
* Two tones need a 1 us window, whole periods of the products at +3 and +6 MHz.
.param flo=433.92e6 fif1=4e6 fif2=5e6 pin=-40 tones=1 settle=0.2u window=0.5u
.param vrf={sqrt(0.8*pwr(10, pin/10))}
.csparam fif1={fif1}
.csparam fif2={fif2}
.csparam tones={tones}
.csparam pin={pin}
.csparam settle={settle}
.csparam window={window}
.csparam half_source={vrf/2}

* Supply through 1 ohm, reference current into IREF
vsup supply 0 {vdd}
rsup supply vdd 1
iref vdd iref 10u

* Signal and LO
xtone1 0 p1 0 n1 tone freq={flo+fif1} amp={vrf}
xtone2 p1 srcp n1 srcn tone freq={flo+fif2} amp={(tones-1)*vrf}
xport srcp srcn rfp rfn rf_port
xlo lo0 lo90 lo180 lo270 lo_source flo={flo} level={vdd}

xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 iref ip in qp qn arnquad
xloadi ip in if_load
xloadq qp qn if_load

* KLU, a relative tolerance of 1e-3 and a 40 ps ceiling on the step, as in the conversion bench
.option klu reltol=1e-3
.tran 10p {settle+window} 0 40p

.control
save ip in qp qn
run
let ichan = v(ip) - v(in)
let qchan = v(qp) - v(qn)
wrdata linearity.dat ichan qchan

* Leave the tones, level, window and source for the extractor
echo "if_hz_1 $&fif1" > linearity.txt
echo "if_hz_2 $&fif2" >> linearity.txt
echo "tones $&tones" >> linearity.txt
echo "pin_dbm $&pin" >> linearity.txt
echo "settle_s $&settle" >> linearity.txt
echo "window_s $&window" >> linearity.txt
echo "half_source_v $&half_source" >> linearity.txt
.endc
.end
