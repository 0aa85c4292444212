Arnquad switch core on-resistance, each LO phase held in turn

* Channel at VCM, 10 mV across every switch, one core for each phase held high
.param vcm=0.45 dv=10m

.subckt held_core p0 p90 p180 p270
vr0 r0 0 {vcm+dv/2}
vr90 r90 0 {vcm+dv/2}
vr180 r180 0 {vcm+dv/2}
vr270 r270 0 {vcm+dv/2}
vip ip 0 {vcm-dv/2}
vin in 0 {vcm-dv/2}
vqp qp 0 {vcm-dv/2}
vqn qn 0 {vcm-dv/2}
xcore r0 r90 r180 r270 p0 p90 p180 p270 ip in qp qn 0 mixer_core
.ends

vhigh high 0 {vdd}
xheld0 high 0 0 0 held_core
xheld90 0 high 0 0 held_core
xheld180 0 0 high 0 held_core
xheld270 0 0 0 high held_core

.op

.control
run

* On-resistance of each switch, named by its input and phase
let dv = 10m
foreach phase 0 90 180 270
  foreach input ip in qp qn
    let ron_{$input}_{$phase} = dv / abs(i(v.xheld{$phase}.v{$input}))
  end
end

* Phase average of each input path
foreach input ip in qp qn
  let path_{$input} = (ron_{$input}_0 + ron_{$input}_90 + ron_{$input}_180 + ron_{$input}_270) / 4
end
let path_mean = (path_ip + path_in + path_qp + path_qn) / 4

* Worst switch and worst spreads from the mean
let ron_max_ohm = 0
let switch_dev = 0
foreach phase 0 90 180 270
  foreach input ip in qp qn
    let ron = ron_{$input}_{$phase}
    let ron_max_ohm = max(ron_max_ohm, ron)
    let switch_dev = max(switch_dev, abs(ron - path_mean))
  end
end
let switch_spread_pct = 100 * switch_dev / path_mean
let path_dev = 0
foreach input ip in qp qn
  let path_dev = max(path_dev, abs(path_{$input} - path_mean))
end
let path_spread_pct = 100 * path_dev / path_mean
let iq_spread_pct = 100 * abs(path_ip + path_in - path_qp - path_qn) / (4 * path_mean)

print ron_ip_0 ron_ip_90 ron_ip_180 ron_ip_270
print ron_in_0 ron_in_90 ron_in_180 ron_in_270
print ron_qp_0 ron_qp_90 ron_qp_180 ron_qp_270
print ron_qn_0 ron_qn_90 ron_qn_180 ron_qn_270
print path_ip path_in path_qp path_qn
print ron_max_ohm
print switch_spread_pct
print path_spread_pct
print iq_spread_pct
.endc

.end
