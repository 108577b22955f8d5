idle testbench: lane 2 supply power awake and in idle, bias settling on wake

.include $ROOT/spice/frontend.sp
.include $ROOT/spice/xtc.sp
.include $ROOT/spice/ctle2.sp
.include $ROOT/spice/receiver.sp
.include $ROOT/spice/slicer.sp
.include $ROOT/spice/demux.sp
.include $ROOT/spice/clocks.sp
.include $ROOT/spice/lane2.sp

* idle from the operating point, wake at 4 ns
.param wake = 4n
.param edge = 20p

* supplies
vsup vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* 20 uA reference with its 1 Mohm, returned to vdd so that its power counts in vsup.
* In idle the bias pulls iref to vdd and the reference draws nothing.
iref vdd iref 20u
rref vdd iref 1meg

* power-down and clock enable from the logic
vpd pd 0 pwl(0 {vdd} {wake} {vdd} {wake + edge} 0)
ven en 0 pwl(0 0 {wake} 0 {wake + edge} {vdd})

* bench transmitter: the partner parks the line at vdd in idle and sends PRBS7 when awake
.include $ROOT/build/stimulus/prbs7_16g.pwl
btx tx 0 v = {vdd} - ({vdd} - v(tx16)) * v(en) / {vdd}
rtx tx pad {txres}
cpad pad 0 {padcap}

* neighbour outputs held at a DC level, which the canceller's high-pass blocks
vnbr nbr 0 0.45

* bench clocks behind 50 ohm, 10 ps edges, running in idle as they do on the chip
vc8a c8a_src 0 pulse(0 {vdd} 35p 10p 10p 52.5p 125p)
rc8a c8a_src ck8a 50
vc8b c8b_src 0 pulse(0 {vdd} 97.5p 10p 10p 52.5p 125p)
rc8b c8b_src ck8b 50
vc4 c4_src 0 pulse(0 {vdd} 160p 10p 10p 115p 250p)
rc4 c4_src ck4 50
vc2 c2_src 0 pulse(0 {vdd} 375p 10p 10p 240p 500p)
rc2 c2_src ck2 50

* codes held at mid values in both states, as power hardly depends on them:
* VGA 4 and 4, trims 64, vref code 32, refsel 1, cal 0
x2 pad nbr nbr nbr nbr ck8a ck8b ck4 ck2 iref pd en hi lo
+ hi lo lo lo lo lo hi lo lo hi lo lo
+ hi lo lo lo lo lo lo hi lo lo lo lo lo lo
+ d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 lane2

.control
save i(vsup) v(vdd) v(pd) v(pad) v(x2.nbias) v(x2.c0)
tran 0.5p 38n 0 1p

let ok = 1
let supply = v(vdd)[0]
let half = supply/2
if time[length(time)-1] < 37.99e-9
  let ok = 0
  echo "error: the transient stopped early"
end

let twake = -1
meas tran twake when v(pd)=$&half fall=1
if twake < 0
  let ok = 0
end

* windows: idle from 1 ns to the wake, awake over 8 ns (16 periods of ck2) from 26 ns after it
let idle_to = twake
let awake_from = twake + 26n
let awake_to = awake_from + 8n

* supply current, positive into the lane; a failed measure keeps the positive sentinel
let iidle = 1
let iawake = 1
meas tran iidle avg i(vsup) from=1n to=$&idle_to
meas tran iawake avg i(vsup) from=$&awake_from to=$&awake_to
if iidle > 0.5 | iawake > 0.5
  let ok = 0
end
let idle_power = -iidle*supply
let awake_power = -iawake*supply
if awake_power <= 0
  let ok = 0
  echo "error: no supply power awake"
end

* line parked at vdd and slicer clock stopped in idle, both moving when awake
let pad_idle = -1
let pad_awake = -1
let clock_idle = -1
let clock_awake = -1
meas tran pad_idle min v(pad) from=1n to=$&idle_to
meas tran pad_awake min v(pad) from=$&awake_from to=$&awake_to
meas tran clock_idle max v(x2.c0) from=1n to=$&idle_to
meas tran clock_awake max v(x2.c0) from=$&awake_from to=$&awake_to
if pad_idle < supply - 0.01 | pad_awake > supply - 0.2 | pad_awake < 0
  let ok = 0
  echo "error: the line is not parked in idle or not driven when awake"
end
if clock_idle > 0.1*supply | clock_idle < 0 | clock_awake < 0.9*supply
  let ok = 0
  echo "error: the slicer clock runs in idle or stops when awake"
end

* nbias settling: last time it is more than 1% from its level at the end of the run
let nbias_final = v(x2.nbias)[length(time)-1]
let settle = vecmax(time * (abs(v(x2.nbias) - nbias_final) gt 0.01*nbias_final)) - twake
if nbias_final < 0.05 | settle <= 0
  let ok = 0
  echo "error: nbias did not move on wake"
end
if settle > awake_from - twake
  let ok = 0
  echo "error: nbias still moving in the awake window"
end

let active_power_mw = awake_power*1e3
let idle_power_mw = idle_power*1e3
let power_ratio = idle_power/awake_power
let bias_settle_ns = settle*1e9
if ok
  echo "active_power_mw = $&active_power_mw"
  echo "idle_power_mw = $&idle_power_mw"
  echo "power_ratio = $&power_ratio"
  echo "bias_settle_ns = $&bias_settle_ns"
else
  echo "error: an idle measurement failed, no figures printed"
end
.endc

.end
