clkbuf testbench: duty cycle, skew, delay, edge rate, jitter and power at 8, 4 and 2 GHz

* klu gives wrong .noise results
.options sparse

.param per8 = 125p
.param per4 = 250p
.param per2 = 500p
.param edge = 10p

* supplies, one per buffer so that each power is read alone
vsup0 vdd0 0 {vdd}
vsup180 vdd180 0 {vdd}
vsup4 vdd4 0 {vdd}
vsup2 vdd2 0 {vdd}
vsupidle vddidle 0 {vdd}
ven en 0 {vdd}
voff off 0 0

* bench clocks behind 50 ohm
vclk0 src0 0 pulse(0 {vdd} {per8} {edge} {edge} {per8/2-edge} {per8})
rclk0 src0 in0 50
vclk180 src180 0 pulse(0 {vdd} {per8+per8/2} {edge} {edge} {per8/2-edge} {per8})
rclk180 src180 in180 50
vclk4 src4 0 pulse(0 {vdd} {per8} {edge} {edge} {per4/2-edge} {per4})
rclk4 src4 in4 50
vclk2 src2 0 pulse(0 {vdd} {per8} {edge} {edge} {per2/2-edge} {per2})
rclk2 src2 in2 50
vclkidle srcidle 0 pulse(0 {vdd} {per8} {edge} {edge} {per8/2-edge} {per8})
rclkidle srcidle inidle 50

* 8 GHz phases: out to the strongarm clock input (5 fF stand-in for its
* clocked tail and precharge devices), outb to one latch-sized gate (1 fF)
x0 in0 en out0 outb0 vdd0 0 clkbuf size=8
c0 out0 0 5f
c0b outb0 0 1f
x180 in180 en out180 outb180 vdd180 0 clkbuf size=8
c180 out180 0 5f
c180b outb180 0 1f

* 4 GHz: four flip-flop clock pins of about 1 fF on each output
x4 in4 en out4 outb4 vdd4 0 clkbuf size=6
c4 out4 0 4f
c4b outb4 0 4f

* 2 GHz: ten flip-flop clock pins on each output
x2 in2 en out2 outb2 vdd2 0 clkbuf size=12
c2 out2 0 10f
c2b outb2 0 10f

* idle: en low with the 8 GHz clock still running
xidle inidle off outidle outbidle vddidle 0 clkbuf size=8
cidle outidle 0 5f
cidleb outbidle 0 1f

* 8 GHz phase held at dc for .noise, on the lane load of out0. The source
* resistor is kept noiseless because the bench clock's jitter is counted apart.
* vbias carries an ac value because the noise run did not converge without one.
vsupnoise vddnoise 0 {vdd}
vbias srcbias 0 dc {vdd/2} ac 1
rbias srcbias inbias 50 noisy=0
xnoise inbias en outnoise outbnoise vddnoise 0 clkbuf size=8
cnoise outnoise 0 5f
cnoiseb outbnoise 0 1f

.control
let ok = 1
let noise_ok = 1
let noise_rms = 0

* The cross-coupled pairs make the held buffer bistable, so out has no dc bias
* at vdd/2. The noise is taken at the gated input stage, the slowest edge of the
* chain, and the later stages are left out of the jitter. gated sits 30 mV above
* its crossing because nearer in the latches are metastable and the operating
* point fails at ff. At tt this reads 2.5 % above the noise at the crossing.
dc vbias 0.1 0.6 0.25m
let target = v(vddnoise)[0]/2 + 30m
let crossing = -1
meas dc crossing find v(inbias) when v(xnoise.gated)=$&target
if crossing <= 0
  let noise_ok = 0
  echo "error: the held input stage did not reach its bias"
else
  alter vbias dc = $&crossing
  noise v(xnoise.gated) vbias dec 20 1e6 1e12
  let noise_rms = onoise_total
end
if noise_rms <= 0
  let noise_ok = 0
end

* park the held buffer so that it cannot upset the transient's operating point
alter vbias dc = 0

tran 0.25p 3.05n

let supply = v(vdd0)[0]
let half = supply/2
if time[length(time)-1] < 3.04e-9
  let ok = 0
  echo "error: the transient stopped early"
end

* delay at the 8 GHz phase 0, rising and falling edges of cycle 16
let tin = -1
let tinf = -1
let tout = -1
let toutf = -1
meas tran tin when v(in0)=$&half rise=16
meas tran tinf when v(in0)=$&half fall=16
meas tran tout when v(out0)=$&half rise=16
meas tran toutf when v(out0)=$&half fall=16
if tin < 0 | tinf < 0 | tout < 0 | toutf < 0
  let ok = 0
end
let delay_ps = (tout - tin)*1e12
let delay_fall_ps = (toutf - tinf)*1e12

* edge rate at the slicer clock input, slower edge of cycle 16
let low20 = 0.2*supply
let high80 = 0.8*supply
let r20 = -1
let r80 = -1
let f80 = -1
let f20 = -1
let slope_rise = 0
let slope_fall = 0
meas tran r20 when v(out0)=$&low20 rise=16
meas tran r80 when v(out0)=$&high80 rise=16
meas tran f80 when v(out0)=$&high80 fall=16
meas tran f20 when v(out0)=$&low20 fall=16
let out_slope = deriv(v(out0))
meas tran slope_rise find out_slope at=$&tout
meas tran slope_fall find out_slope at=$&toutf
if r20 < 0 | r80 < r20 | f80 < 0 | f20 < f80 | slope_rise <= 0 | slope_fall >= 0
  let ok = 0
end
let edge_ps = (r80 - r20)*1e12
if f20 - f80 > r80 - r20
  let edge_ps = (f20 - f80)*1e12
end
let slope = slope_rise
if -slope_fall < slope_rise
  let slope = -slope_fall
end
let slew_mv_per_ps = slope*1e-9

* random jitter of the input stage, its output noise over its slower slope
let gated_fall = -1
let gated_rise = -1
let gated_slope_fall = 0
let gated_slope_rise = 0
meas tran gated_fall when v(x0.gated)=$&half fall=16
meas tran gated_rise when v(x0.gated)=$&half rise=16
if gated_fall < 0 | gated_rise < 0
  let ok = 0
else
  let gated_slope_wave = deriv(v(x0.gated))
  meas tran gated_slope_fall find gated_slope_wave at=$&gated_fall
  meas tran gated_slope_rise find gated_slope_wave at=$&gated_rise
end
if gated_slope_fall >= 0 | gated_slope_rise <= 0
  let ok = 0
end
let gated_slope = gated_slope_rise
if -gated_slope_fall < gated_slope_rise
  let gated_slope = -gated_slope_fall
end
let jitter_fs = 0
if gated_slope > 0
  let jitter_fs = noise_rms/gated_slope*1e15
end
if noise_ok = 0
  let ok = 0
end

* duty cycle and out/outb skew over one cycle after 2 ns, every buffer
foreach node 0 180 4 2
  let r1 = -1
  let f1 = -1
  let r2 = -1
  let bf1 = -1
  let br1 = -1
  let bf2 = -1
  meas tran r1 when v(out$node)=$&half rise=1 td=2n
  let after = r1 + 1p
  meas tran f1 when v(out$node)=$&half fall=1 td=$&after
  let after = f1 + 1p
  meas tran r2 when v(out$node)=$&half rise=1 td=$&after
  let after = r1 - 20p
  meas tran bf1 when v(outb$node)=$&half fall=1 td=$&after
  let after = f1 - 20p
  meas tran br1 when v(outb$node)=$&half rise=1 td=$&after
  let after = br1 + 1p
  meas tran bf2 when v(outb$node)=$&half fall=1 td=$&after
  if r1 < 0 | f1 < 0 | r2 < 0 | bf1 < 0 | br1 < 0 | bf2 < 0
    let ok = 0
  end
  let duty_out = 100*(f1 - r1)/(r2 - r1)
  let duty_outb = 100*(br1 - bf1)/(bf2 - bf1)
  let duty = duty_out
  if abs(duty_outb - 50) > abs(duty_out - 50)
    let duty = duty_outb
  end
  let skew = (bf1 - r1)*1e12
  let skew_fall = (br1 - f1)*1e12
  if abs(skew_fall) > abs(skew)
    let skew = skew_fall
  end
  let duty_$node = duty
  let skew_$node = skew
end
let duty_8g = duty_0
let skew_8g = skew_0
if abs(duty_180 - 50) > abs(duty_0 - 50)
  let duty_8g = duty_180
end
if abs(skew_180) > abs(skew_0)
  let skew_8g = skew_180
end

* supply power over whole periods of every clock, 1 to 3 ns
let p0 = -1
let p180 = -1
let p4 = -1
let p2 = -1
let pidle = -1
meas tran p0 avg i(vsup0) from=1n to=3n
meas tran p180 avg i(vsup180) from=1n to=3n
meas tran p4 avg i(vsup4) from=1n to=3n
meas tran p2 avg i(vsup2) from=1n to=3n
meas tran pidle avg i(vsupidle) from=1n to=3n
let power_8g = -p0*supply*1e6
let power_180 = -p180*supply*1e6
let power_4g = -p4*supply*1e6
let power_2g = -p2*supply*1e6
let power_idle = -pidle*supply*1e6
let power_total = power_8g + power_180 + power_4g + power_2g
if power_8g <= 0 | power_180 <= 0 | power_4g <= 0 | power_2g <= 0
  let ok = 0
end

* idle outputs must stay parked
let idle_out_max = -1
let idle_outb_min = -1
meas tran idle_out_max max v(outidle) from=1n to=3n
meas tran idle_outb_min min v(outbidle) from=1n to=3n
if idle_out_max < 0 | idle_outb_min < 0
  let ok = 0
end
let idle_out_mv = idle_out_max*1e3
let idle_outb_mv = (supply - idle_outb_min)*1e3

if ok
  echo "clkbuf_delay_ps = $&delay_ps"
  echo "clkbuf_delay_fall_ps = $&delay_fall_ps"
  echo "clkbuf_duty_pct = $&duty_8g"
  echo "clkbuf_skew_ps = $&skew_8g"
  echo "clkbuf_duty_pct_4g = $&duty_4"
  echo "clkbuf_skew_ps_4g = $&skew_4"
  echo "clkbuf_duty_pct_2g = $&duty_2"
  echo "clkbuf_skew_ps_2g = $&skew_2"
  echo "clkbuf_power_uw_8g = $&power_8g"
  echo "clkbuf_power_uw_4g = $&power_4g"
  echo "clkbuf_power_uw_2g = $&power_2g"
  echo "clkbuf_power_uw_total = $&power_total"
  echo "clkbuf_idle_uw = $&power_idle"
  echo "clkbuf_idle_out_mv = $&idle_out_mv"
  echo "clkbuf_idle_outb_mv = $&idle_outb_mv"
  echo "clkbuf_edge_ps = $&edge_ps"
  echo "clkbuf_slew_mv_per_ps = $&slew_mv_per_ps"
  echo "clkbuf_jitter_fs = $&jitter_fs"
else
  echo "error: a clkbuf measurement failed, no figures printed"
end
.endc

.end
