LNA two-tone intercept in both gain modes

.include instruments.spice

* Tones of pin dBm available power each at 430 and 440 MHz; the products fall at 420 and 450 MHz.
* Low gain runs at -27 dBm, high gain at -40 dBm, each below its compression. The 450 MHz
* product is the larger by about 16 dB and sets the intercept. The 420 MHz one moves by about
* 3 dB from -30 to -24 dBm, near the projection's floor, so the low-gain level is kept where
* the larger product clears that floor by about 18 dB.
.param hg=0 pin=-27
.param amp={sqrt(8*50*1e-3*10**(pin/10))}

* Supply through 1 ohm, reference current into IREF, gain mode on HG
vsup supply 0 {vdd}
rsup supply vdd 1
iref vdd iref 10u
vhg hg 0 {hg*vdd}

* 50 ohm antenna with the pad and ESD pair, the LNA, and the down-converter's input
vtone1 src mid sin(0 {amp} 430e6)
vtone2 mid 0 sin(0 {amp} 440e6)
xant src rfin vdd 0 rf_antenna
xdut vdd 0 rfin outp outn iref hg lna
vload load_vdd 0 {vdd}
xload outp outn load_vdd 0 downconverter_input

* 50 ns of settling, then one 100 ns window, a whole number of periods of every tone
.tran 20p 150n 50n 20p

.control
save outp outn @m.xdut.xmf1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xmf2.msky130_fd_pr__nfet_01v8_lvt[id]
foreach mode 0 1
  if $mode = 1
    alterparam hg=1
    alterparam pin=-40
    reset
    save outp outn @m.xdut.xmf1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xmf2.msky130_fd_pr__nfet_01v8_lvt[id]
  end
  run

  * Least drain current of each follower over the run
  let ifp = 1000 * vecmin(@m.xdut.xmf1.msky130_fd_pr__nfet_01v8_lvt[id])
  let ifn = 1000 * vecmin(@m.xdut.xmf2.msky130_fd_pr__nfet_01v8_lvt[id])
  if ifn < ifp
    let ifp = ifn
  end
  set ifmin_$mode = "$&ifp"

  * Project OUTP - OUTN onto each tone and product over the window
  linearize outp outn
  let vd = v(outp) - v(outn)
  let n = length(vd) - 1
  let tw = time[0,n-1]
  let vw = vd[0,n-1]
  let fr = vector(4)
  let fr[0] = 420e6
  let fr[1] = 430e6
  let fr[2] = 440e6
  let fr[3] = 450e6
  let lev = vector(4)
  let k = 0
  while k < 4
    let arg = 2 * pi * fr[k] * tw
    let re = mean(vw * cos(arg))
    let im = mean(vw * sin(arg))
    let lev[k] = 20 * log10(2 * sqrt(re^2 + im^2))
    let k = k + 1
  end

  * Intercept of the worse product from the mean tone level, referred to the available power
  let tone = (lev[1] + lev[2]) / 2
  let im3 = lev[0]
  if lev[3] > lev[0]
    let im3 = lev[3]
  end
  let ip3 = -27 - 13 * $mode + (tone - im3) / 2
  let lo = lev[0] - tone
  let hi = lev[3] - tone
  set ip3_$mode = "$&ip3"
  set lo_$mode = "$&lo"
  set hi_$mode = "$&hi"
end

let iip3_dbm = $ip3_0
let iip3_hg_dbm = $ip3_1
let im3_420_dbc = $lo_0
let im3_450_dbc = $hi_0
let follower_min_lg_ma = $ifmin_0
let follower_min_hg_ma = $ifmin_1
print iip3_dbm iip3_hg_dbm im3_420_dbc im3_450_dbc follower_min_lg_ma follower_min_hg_ma
.endc
.end
