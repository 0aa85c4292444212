LNA noise figure in high gain

.include instruments.spice

* Supply through 1 ohm, reference current into IREF, high gain
vsup supply 0 {vdd}
rsup supply vdd 1
iref vdd iref 10u
vhg hg 0 {vdd}

* 50 ohm antenna with the pad and ESD pair, the LNA, and the down-converter's input
vsrc src 0 dc 0 ac 1
xant src rfin vdd 0 rf_antenna
xdut vdd 0 rfin outp outn iref hg lna
vload load_vdd 0 {vdd}
xload outp outn load_vdd 0 downconverter_input

* Read the corner temperature for kT
btemp tcelsius 0 v=temper
rtemp tcelsius 0 1meg

.control
op
let tk = v(tcelsius) + 273.15
set tk = "$&tk"

* Input-referred noise at the source, less the 50 ohm resistor's own noise at the corner
* temperature, over that of 50 ohm at 290 K, the standard source
noise v(outp, outn) vsrc lin 64 300e6 930e6

* Read the spectra, which sit in the plot before the integrated noise
setplot previous
let kb = 1.380649e-23
let nf = 10 * log10(1 + (inoise_spectrum^2 - 4 * kb * $tk * 50) / (4 * kb * 290 * 50))
let nf_db = vecmax(nf)
let nf_300_db = nf[0]
* Interpolate at 433.92 MHz, 0.392 of the way from 430 to 440 MHz on the 10 MHz grid
let nf_434_db = nf[13] + 0.392 * (nf[14] - nf[13])
let nf_930_db = nf[length(nf) - 1]
print nf_db nf_300_db nf_434_db nf_930_db

* Leave the curve over the band for the datasheet's plot
wrdata lna_noise_band.dat nf
.endc
.end
