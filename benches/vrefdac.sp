vrefdac testbench: span, steps and settling of the reference dac through the term switch

.include $ROOT/spice/frontend.sp

.param phase = 1

vsup vdd 0 {vdd}
vgnd vss 0 0
vpd pd 0 0
vhigh high 0 {vdd}
iref vdd nbias 20u
nref nbias nbias vss vss nmos_slvt l=20n nfin=2 m=1

* parked line, refsel on the dac
rtx high pad {txres}
cpad pad vss {padcap}
xfe pad outp outn r5 r4 r3 r2 r1 r0 high nbias pd vdd vss frontend
clp outp vss {25f * cscale}
cln outn vss {25f * cscale}

.if (phase == 1)

vr5 r5 0 dc 0
vr4 r4 0 dc 0
vr3 r3 0 dc 0
vr2 r2 0 dc 0
vr1 r1 0 dc 0
vr0 r0 0 dc 0

.else

* codes 0, 63, 0, 31, 32 at 2, 32, 62 and 92 ns
vr5 r5 0 pwl(0 0 2n 0 2.1n {vdd} 32n {vdd} 32.1n 0 92n 0 92.1n {vdd})
vr4 r4 0 pwl(0 0 2n 0 2.1n {vdd} 32n {vdd} 32.1n 0 62n 0 62.1n {vdd} 92n {vdd} 92.1n 0)
vr3 r3 0 pwl(0 0 2n 0 2.1n {vdd} 32n {vdd} 32.1n 0 62n 0 62.1n {vdd} 92n {vdd} 92.1n 0)
vr2 r2 0 pwl(0 0 2n 0 2.1n {vdd} 32n {vdd} 32.1n 0 62n 0 62.1n {vdd} 92n {vdd} 92.1n 0)
vr1 r1 0 pwl(0 0 2n 0 2.1n {vdd} 32n {vdd} 32.1n 0 62n 0 62.1n {vdd} 92n {vdd} 92.1n 0)
vr0 r0 0 pwl(0 0 2n 0 2.1n {vdd} 32n {vdd} 32.1n 0 62n 0 62.1n {vdd} 92n {vdd} 92.1n 0)

.endif

.control
set noaskquit

* static levels of every code, kept in variables because each op makes a new plot
op
let supply = v(vdd)
set supply = $&supply
set top = $&v(xfe.vref)
set last = $&v(xfe.vref)
set code = 1
set stepmax = 0
set monotonic = 1
while $code < 64
  let rest = $code
  let bit = 0
  while bit < 6
    let value = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let level = value * $supply
    set name = "vr$&bit"
    alter $name dc = $&level
    let bit = bit + 1
  end
  op
  let now = v(xfe.vref)
  let step = $last - now
  let stepmax = max($stepmax, step)
  if step le 0
    set monotonic = 0
  end
  let next = $code + 1
  set last = $&now
  set stepmax = $&stepmax
  set code = $&next
end
set bottom = $last
let span = 1000 * ($supply - $bottom)
let toperror = 1000 * abs($supply - $top)
let stepmv = 1000 * $stepmax
let halfstep = ($top - $bottom) / 63 / 2
set span = $&span
set toperror = $&toperror
set stepmv = $&stepmv
set halfstep = $&halfstep

* settling after four code changes
alterparam phase = 2
reset
tran 1p 122n 0 5p
let ended = time[length(time) - 1]
let final1 = -1
let final2 = -1
let final3 = -1
let final4 = -1
meas tran final1 find v(xfe.vref) at=31.9n
meas tran final2 find v(xfe.vref) at=61.9n
meas tran final3 find v(xfe.vref) at=91.9n
meas tran final4 find v(xfe.vref) at=121.9n
let first = (time ge 2e-9) * (time lt 32e-9)
let second = (time ge 32e-9) * (time lt 62e-9)
let third = (time ge 62e-9) * (time lt 92e-9)
let fourth = time ge 92e-9
let target = final1 * first + final2 * second + final3 * third + final4 * fourth
let edge = 2e-9 * first + 32e-9 * second + 62e-9 * third + 92e-9 * fourth
let late = (abs(v(xfe.vref) - target) gt $halfstep) * (time - edge) * (time ge 2e-9)
let settle = vecmax(late)
let each1 = 1e9 * vecmax(late * first)
let each2 = 1e9 * vecmax(late * second)
let each3 = 1e9 * vecmax(late * third)
let each4 = 1e9 * vecmax(late * fourth)
echo "settling after each code change: $&each1 $&each2 $&each3 $&each4 ns"
let settlens = settle * 1e9
let ok = ($code eq 64) and (ended ge 122e-9 * 0.999999) and (final1 gt 0) and (final2 gt 0) and (final3 gt 0) and (final4 gt 0)
if ok
  echo "span_mv = $span"
  echo "top_error_mv = $toperror"
  echo "step_max_mv = $stepmv"
  echo "monotonic = $monotonic"
  echo "settle_ns = $&settlens"
else
  echo "vrefdac: run ended at $&ended or a measure failed"
end
.endc

.end
