LNA common-mode loop stability

.include instruments.spice

* Loop gain by double injection (Middlebrook) at each loop's test point inside the cell: a
* 0 V source between the error amplifier's output and the source gate, and a 0 A injector on
* the gate. T = (Tv Ti - 1) / (Tv + Ti + 2); the margin is 180 - |phase of T| at the crossing.
* Each loop is opened with the other closed, in both gain modes, because low gain puts the
* shunt capacitors on the drains near the crossing.
.param hg=1

* Supply through 1 ohm, reference current into IREF, gain mode on HG
vsup supply 0 {vdd}
rsup supply vdd 1
iref vdd iref 10u
vhg hg 0 {hg*vdd}

* 50 ohm antenna with the pad and ESD pair, the LNA, and the down-converter's input
vsrc src 0 dc 0 ac 0
xant src rfin vdd 0 rf_antenna
xdut vdd 0 rfin outp outn iref hg lna
vload load_vdd 0 {vdd}
xload outp outn load_vdd 0 downconverter_input

.control
foreach mode 1 0
  if $mode = 0
    alterparam hg=0
    reset
  end
  foreach side 1 2

    * Voltage injection, then current injection
    alter v.xdut.vbrk$side acmag=1
    ac dec 40 10k 3g
    let tv = -v(xdut.ve$side) / v(xdut.vpg$side)
    set vplot = $curplot
    alter v.xdut.vbrk$side acmag=0
    alter i.xdut.ibrk$side acmag=1
    ac dec 40 10k 3g
    let isc = i(v.xdut.vbrk$side)
    let ti = -isc / (isc + 1)
    let tv = {$vplot}.tv
    alter i.xdut.ibrk$side acmag=0

    * Margin and crossing of this loop
    let t = (tv * ti - 1) / (tv + ti + 2)
    let tm = abs(t)
    let tph = ph(t) * 180 / pi
    meas ac fc when tm=1 fall=1
    meas ac phc find tph when tm=1 fall=1
    let pm = 180 - abs(phc)
    let fc_mhz = fc / 1e6
    set pm_$mode$side = "$&pm"
    set fc_$mode$side = "$&fc_mhz"
  end
end

* Report each loop and the worst of the four
let pm_hg_cg_deg = $pm_11
let pm_hg_cs_deg = $pm_12
let pm_lg_cg_deg = $pm_01
let pm_lg_cs_deg = $pm_02
let fc_hg_cg_mhz = $fc_11
let fc_hg_cs_mhz = $fc_12
let fc_lg_cg_mhz = $fc_01
let fc_lg_cs_mhz = $fc_02
let margins = vector(4)
let margins[0] = pm_hg_cg_deg
let margins[1] = pm_hg_cs_deg
let margins[2] = pm_lg_cg_deg
let margins[3] = pm_lg_cs_deg
let pm_deg = vecmin(margins)
print pm_hg_cg_deg pm_hg_cs_deg pm_lg_cg_deg pm_lg_cs_deg fc_hg_cg_mhz fc_hg_cs_mhz fc_lg_cg_mhz fc_lg_cs_mhz pm_deg
.endc
.end
