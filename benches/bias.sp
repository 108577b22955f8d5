bias testbench: bias levels, tail density, wake settling and power

.param wake = 10n
.param edge = 20p

vsup vdd 0 {vdd}
vsupp vddp 0 {vdd}

* 20 uA reference with its 1 Mohm, returned to vdd so that its power counts
iref vdd iref 20u
rref vdd iref 1meg

* pd from the logic: idle first, then wake
vpd pd 0 pwl(0 {vdd} {wake} {vdd} {wake+edge} 0)

xdut iref pd nbias pbias vcm vdd 0 bias

* stand-in for the lane's tails on nbias, about 10 mA in 1000 fins at 0.2 V
vtail tail 0 0.2
ntail tail nbias 0 0 nmos_slvt l=20n nfin=4 m=250

* stand-in for the pmos bleeds on pbias, 100 fins at 0.2 V
vbleed bleed 0 {vdd-0.2}
nbleed bleed pbias vddp vddp pmos_slvt l=20n nfin=4 m=25

* the two hpf shunt resistors, closed through their series capacitors to the sdc common mode
vsdc sdc 0 0.5
rhpf1 vcm hpf1 {2k*rscale}
chpf1 hpf1 sdc {10f*cscale}
rhpf2 vcm hpf2 {2k*rscale}
chpf2 hpf2 sdc {10f*cscale}

* tail density probes, two fins each
vn100 n100 0 0.1
vn150 n150 0 0.15
vn200 n200 0 0.2
nn100 n100 nbias 0 0 nmos_slvt l=20n nfin=2
nn150 n150 nbias 0 0 nmos_slvt l=20n nfin=2
nn200 n200 nbias 0 0 nmos_slvt l=20n nfin=2
vp100 p100 0 {vdd-0.1}
vp150 p150 0 {vdd-0.15}
vp200 p200 0 {vdd-0.2}
np100 p100 pbias vddp vddp pmos_slvt l=20n nfin=2
np150 p150 pbias vddp vddp pmos_slvt l=20n nfin=2
np200 p200 pbias vddp vddp pmos_slvt l=20n nfin=2

* output impedance probe at vcm
iprobe 0 vcm dc 0 ac 1

.control

* wake from pd
tran 10p 60n
let supply = v(vdd)[0]
if time[length(time)-1] < 59.9e-9
  set failed
  echo "error: the transient stopped early"
end
let pidle = -1
meas tran pidle avg i(vsup) from=2n to=9n
if pidle < -0.5
  set failed
end
let idle_uw = -pidle*supply*1e6
set idle_uw = "$&idle_uw"
let nbias_idle = -1
let pbias_idle = -1
meas tran nbias_idle max v(nbias) from=2n to=9n
meas tran pbias_idle min v(pbias) from=2n to=9n
if nbias_idle < 0 | pbias_idle < 0
  set failed
end
let nbias_idle_mv = nbias_idle*1e3
let pbias_idle_mv = (supply - pbias_idle)*1e3
set nbias_idle_mv = "$&nbias_idle_mv"
set pbias_idle_mv = "$&pbias_idle_mv"

* settling: last time each node is more than 1 mV from its final value
let half = supply/2
let twake = -1
meas tran twake when v(pd)=$&half fall=1
if twake < 0
  set failed
end
let settle = 0
foreach node nbias pbias vcm
  let final = v($node)[length(time)-1]
  let outside = vecmax(time * (abs(v($node) - final) gt 1m)) - twake
  if outside > settle
    let settle = outside
  end
  set {$node}_end = "$&final"
end
let settle_ns = settle*1e9
set settle_ns = "$&settle_ns"

* operating point awake
alter vpd pwl = [ 0 0 1 0 ]
op
let supply = v(vdd)
let nbias_v = v(nbias)
let pbias_v = v(pbias)
let vcm_v = v(vcm)
let n100 = -i(vn100)/2*1e6
let n150 = -i(vn150)/2*1e6
let n200 = -i(vn200)/2*1e6
let p100 = i(vp100)/2*1e6
let p150 = i(vp150)/2*1e6
let p200 = i(vp200)/2*1e6
let power_uw = -i(vsup)*supply*1e6
set nbias_v = "$&nbias_v"
set pbias_v = "$&pbias_v"
set vcm_v = "$&vcm_v"
set n100 = "$&n100"
set n150 = "$&n150"
set n200 = "$&n200"
set p100 = "$&p100"
set p150 = "$&p150"
set p200 = "$&p200"
set power_uw = "$&power_uw"

* the transient must end at the awake operating point
let drift = max(abs($nbias_end - nbias_v), abs($pbias_end - pbias_v))
let drift = max(drift, abs($vcm_end - vcm_v))
if drift > 0.5m
  set failed
  echo "error: the transient did not settle to the operating point"
end

ac dec 10 100meg 1g
let zout = mag(v(vcm))
let z100m = zout[0]
let z1g = zout[length(zout)-1]
set z100m = "$&z100m"
set z1g = "$&z1g"

if $?failed
  echo "error: a bias measurement failed, no figures printed"
else
  echo "nbias_v = $nbias_v"
  echo "pbias_v = $pbias_v"
  echo "vcm_v = $vcm_v"
  echo "tail_ua_per_fin = $n150"
  echo "tail_ua_per_fin_100mv = $n100"
  echo "tail_ua_per_fin_200mv = $n200"
  echo "ptail_ua_per_fin = $p150"
  echo "ptail_ua_per_fin_100mv = $p100"
  echo "ptail_ua_per_fin_200mv = $p200"
  echo "bias_settle_ns = $settle_ns"
  echo "bias_power_uw = $power_uw"
  echo "bias_idle_uw = $idle_uw"
  echo "nbias_idle_mv = $nbias_idle_mv"
  echo "pbias_idle_mv = $pbias_idle_mv"
  echo "vcm_zout_ohm_100meg = $z100m"
  echo "vcm_zout_ohm_1g = $z1g"
end
.endc

.end
