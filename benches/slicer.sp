slicer testbench: trim characteristic, sampling instant, input bandwidth, clock to q and power

.include $ROOT/spice/slicer.sp
.include $ROOT/spice/ctle2.sp
.include $ROOT/spice/frontend.sp
.include $ROOT/spice/neighbour.sp
.include $ROOT/spice/xtc.sp
.include $ROOT/spice/receiver.sp

* the model bench runs its slicer .noise on this circuit, and klu gives wrong .noise results
.options sparse

* supplies, the slicer under test on its own source for the power figure
vsup vdd 0 {vdd}
vdut vdut 0 {vdd}
vclock clocksupply 0 {vdd}
vgnd vss 0 0
vlo lo 0 0
vhi hi 0 {vdd}

* drive of the ctle2 inputs and ctle2's output seen from the pins, set by slicer_drive.inc
.param chain=1 quiet=0 outprobe=0
.param drivecm=0.45 driveres=2k drivebias=0.4 pincm=0.45 pinres=2k

.param offset=0 stepsize=0 steptime=1n ramp=5p toggle=0 level=0
.param clockrest=0 charge=0 injectat=1n probe=0
.param trimcode=64

* differential input: a dc part, a step, a toggle every period and a prbs7 stretch
vdc base 0 {offset} ac {1 - probe - outprobe}
vstep step base pwl(0 {-stepsize} {steptime} {-stepsize} {steptime + ramp} {stepsize})
vtoggle toggle step pulse({-toggle} {toggle} 118p 10p 10p 115p 250p)
vdata data toggle pwl(0 {-level} 117.5p {-level} 132.5p {level} 492.5p {level} 507.5p {-level}
+ 617.5p {-level} 632.5p {level} 742.5p {level} 757.5p {-level} 867.5p {-level} 882.5p {level}
+ 992.5p {level} 1007.5p {-level} 1242.5p {-level} 1257.5p {level} 1867.5p {level} 1882.5p {-level}
+ 1992.5p {-level} 2007.5p {level} 2117.5p {level} 2132.5p {-level} 2617.5p {-level} 2632.5p {level}
+ 2992.5p {level} 3007.5p {-level} 3367.5p {-level} 3382.5p {level} 3492.5p {level} 3507.5p {-level}
+ 3742.5p {-level} 3757.5p {level} 3867.5p {level} 3882.5p {-level} 4117.5p {-level} 4132.5p {level})

.if (chain == 1)

* lane 2's receiver from its pad at the data mean, with lanes 1 and 3 beside it, for the operating point
* alone. refsel is low so that vref sits at the tap's mean and the chain is balanced, as after training.
irx 0 iref 20u
rrx iref 0 1meg
xbias iref lo nbias pbias vcm vdd vss bias
vpad pad 0 {vdd - txswing * 50 * rscale / (txres + 50 * rscale)}
ir1 0 iref1 20u
rr1 iref1 0 1meg
ir3 0 iref3 20u
rr3 iref3 0 1meg
xn1 pad n1p n1n iref1 lo vdd vss neighbour
xn3 pad n3p n3n iref3 lo vdd vss neighbour
xrx pad n1p n1n n3p n3n lo lo lo lo lo lo lo lo hi lo hi lo hi hi
+ sp sn adderp addern inp inn nbias pbias vcm lo vdd vss receiver
iadder addern adderp dc 0 ac 1

.elseif (quiet == 1)

* ctle2 and the other slicer as a noiseless source at their operating point and resistance, for the
* noise runs, because the receiver's .noise already counts their noise at the pins. Their capacitance
* is left out, so that a step from this source reaches the pins at once and the sampling function is
* the slicer's own.
vquiet quietcm 0 {pincm}
eqp quietp quietcm data 0 0.5
eqn quietn quietcm data 0 -0.5
rqp quietp inp {pinres} noisy=0
rqn quietn inn {pinres} noisy=0
cqp inp vss {wirecap}
cqn inn vss {wirecap}

.else

* ctle2 driven from a source at the adder's output common mode and output resistance, both taken
* from the operating point of the receiver above at the corner, with nbias from the same point
vdrive drivecm 0 {drivecm}
edp drivep drivecm data 0 0.5
edn driven drivecm data 0 -0.5
rdp drivep ctleinp {driveres} noisy=0
rdn driven ctleinn {driveres} noisy=0
cwdp ctleinp vss {wirecap}
cwdn ctleinn vss {wirecap}
vnbias nbias 0 {drivebias}
xctle ctleinp ctleinn inp inn nbias lo lo vdd vss ctle2

.endif

* clock: 0 to vdd behind 50 ohm with 10 ps edges, then an inverter pair as the clock buffer's last stages
vck clocksource 0 pulse({clockrest} {vdd} 50p 10p 10p 52.5p 125p)
rck clocksource clockin 50
nck1p clockmid clockin clocksupply clocksupply pmos_slvt l=20n nfin=2 m=1
nck1n clockmid clockin vss vss nmos_slvt l=20n nfin=2 m=1
nck2p clk clockmid clocksupply clocksupply pmos_slvt l=20n nfin=4 m=2
nck2n clk clockmid vss vss nmos_slvt l=20n nfin=4 m=2
cwc clk vss {wirecap}

* trim code from the logic, one swept source for all seven bits
vcode codein 0 {trimcode}
bt6 trim6 0 v = {vdd} * (floor((v(codein) + 0.5) / 64) - 2 * floor((v(codein) + 0.5) / 128))
bt5 trim5 0 v = {vdd} * (floor((v(codein) + 0.5) / 32) - 2 * floor((v(codein) + 0.5) / 64))
bt4 trim4 0 v = {vdd} * (floor((v(codein) + 0.5) / 16) - 2 * floor((v(codein) + 0.5) / 32))
bt3 trim3 0 v = {vdd} * (floor((v(codein) + 0.5) / 8) - 2 * floor((v(codein) + 0.5) / 16))
bt2 trim2 0 v = {vdd} * (floor((v(codein) + 0.5) / 4) - 2 * floor((v(codein) + 0.5) / 8))
bt1 trim1 0 v = {vdd} * (floor((v(codein) + 0.5) / 2) - 2 * floor((v(codein) + 0.5) / 4))
bt0 trim0 0 v = {vdd} * (floor((v(codein) + 0.5) / 1) - 2 * floor((v(codein) + 0.5) / 2))

* zero-volt sensors of the current into the slicer under test, and a probe onto the pins for the
* impedance that it sees
vsensep inp dutp 0
vsensen inn dutn 0
ioutprobe inn inp dc 0 ac {outprobe}

xdut dutp dutn clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 q qb vdut vss slicer

.if (quiet == 0)

* the other phase's slicer on the same pins at code 64, clocked so that its reset edge meets the
* sampling edge of the slicer under test, with its own clock stages and demux load
vckpair pairsource 0 pulse(0 {vdd} 112.5p 10p 10p 52.5p 125p)
rckpair pairsource pairin 50
npair1p pairmid pairin clocksupply clocksupply pmos_slvt l=20n nfin=2 m=1
npair1n pairmid pairin vss vss nmos_slvt l=20n nfin=2 m=1
npair2p clkpair pairmid clocksupply clocksupply pmos_slvt l=20n nfin=4 m=2
npair2n clkpair pairmid vss vss nmos_slvt l=20n nfin=4 m=2
cwcpair clkpair vss {wirecap}
xpair inp inn clkpair hi lo lo lo lo lo lo qpair qpairb vdd vss slicer
nlpairp qpairload qpair vdd vdd pmos_lvt l=20n nfin=2 m=2
nlpairn qpairload qpair vss vss nmos_lvt l=20n nfin=2 m=2
cwlpair qpairload vss {wirecap}

.endif

* charge probes on the integration nodes, idle unless charge or probe is set
* They reach the nets inside xdut by their flattened names, so a netlist that renames intp or intn breaks them.
iinjp xdut.xlatch.intp vss pulse(0 {charge / 0.5p} {injectat} 0.1p 0.1p 0.4p 1) ac {probe}
iinjn xdut.xlatch.intn vss pulse(0 {-charge / 0.5p} {injectat} 0.1p 0.1p 0.4p 1)

* demux stand-in: two flip-flop inputs on q, each a two-fin lvt inverter, and qb unused as in the lane
nlp qload q clocksupply clocksupply pmos_lvt l=20n nfin=2 m=2
nln qload q vss vss nmos_lvt l=20n nfin=2 m=2
cwl qload vss {wirecap}

.control
set noaskquit

* every vector is made before the first analysis, because one made later lives only in that analysis
let failed = 0
let falls = 0
let rises = 0
let code = 0
let half = 0
let stepmax = 0
let offset64 = 0
let reversals = 0
let lastthreshold = 0
let c = 0
let low = 0
let high = 0
let count = 0
let middle = 0
let decision = 0
let pins = 0
let pinlow = 0
let pinhigh = 0
let threshold = 0
let early = 0
let late = 0
let moment = 0
let edge = 0
let toq = 0
let todecision = 0
let edgecount = 0
let output = 0
let decided = 0
let supply = 0
let power = 0
let spanmv = 0
let span = 1
let lastcode = -2
let gategain = 0
let corner = 0
let bandlow = 0
let bandhigh = 0
let clockhigh = 0
let bandghz = 0
let bandlowghz = 0
let guessed = 0
let guess = 0
let guard = 0
let searching = 0
let halvings = 0
let lowrun = 0
let highrun = 0
let restart = 0
let toggleamplitude = 0
let prbsamplitude = 0
let gates = vector(128)

.include slicer_drive.inc

* trim ladders at every code, clk low
* Each code is solved as an operating point of its own, because a dc sweep starts every code from the
* one before, and fast and hot at 0.665 V it ended code 25 on a point that is not a solution (the trim0
* inverter's output 50 mV above vdd).
let code = 0
while code < 128
  alter vcode dc = $&code
  op
  let gates[code] = v(xdut.xlatch.gatep) - v(xdut.xlatch.gaten)
  let code = code + 1
end
let half = v(vdd) / 2
let code = 1
while code < 128
  if gates[code] > gates[code - 1]
    let rises = rises + 1
  else
    let falls = falls + 1
  end
  let code = code + 1
end

* threshold at the pins
* Each code takes 14 halvings of ctle2's dc input between -0.4 and 0.4 V. The search starts from
* the cell of that grid which holds the input where the gate difference crosses zero, from a dc
* sweep, and a guard for the latch's own offset, which grows toward the end codes. The cell is
* halved as the search would halve it, so the search ends in the same 49 uV cell. An end of the
* cell that the halvings never left is run once to confirm that the decision flips inside it,
* and the full span is searched when it does not. The threshold is the dc difference at the pins
* before the first clock edge.
set codes = ( 0 1 31 32 63 64 65 95 96 126 127 )
foreach code $codes
  let c = $code
  alterparam trimcode = $code

  * guess from the gate difference against the input
  alterparam offset = 0
  reset
  dc vdc -0.3 0.3 5m
  let gatediff = v(xdut.xlatch.gatep) - v(xdut.xlatch.gaten)
  let guess = 1
  meas dc guess when gatediff=0 cross=1
  let guard = 0.0002 + 0.006 * abs(guess)
  let guessed = abs(guess) lt 0.3

  * smallest cell of the grid that holds the guess and its guard, halved as the search would
  let low = -0.4
  let high = 0.4
  let halvings = 14
  let searching = guessed
  while searching > 0
    let middle = (low + high) / 2
    let searching = 0
    if guess - guard > middle and halvings > 1
      let low = middle
      let halvings = halvings - 1
      let searching = 1
    end
    if guess + guard < middle and halvings > 1
      let high = middle
      let halvings = halvings - 1
      let searching = 1
    end
  end
  let lowrun = 0
  let highrun = 0
  if low < -0.399
    let lowrun = 1
  end
  if high > 0.399
    let highrun = 1
  end

  let count = 0
  while count < halvings or lowrun = 0 or highrun = 0
    if count < halvings
      let middle = (low + high) / 2
    else
      if lowrun = 0
        let middle = low
      else
        let middle = high
      end
    end
    alterparam offset = $&middle
    reset
    tran 1p 305p
    if time[length(time) - 1] < 304p
      let failed = failed + 1
    end
    let decision = -1
    meas tran decision find v(q) at=300p
    let pins = 1
    let across = v(inp) - v(inn)
    meas tran pins find across at=40p
    if decision < 0
      let failed = failed + 1
    end
    if count < halvings
      if decision > half
        let high = middle
        let pinhigh = pins
        let highrun = 1
      else
        let low = middle
        let pinlow = pins
        let lowrun = 1
      end
    else
      let restart = 0
      if lowrun = 0
        let lowrun = 1
        let pinlow = pins
        if decision > half
          let restart = 1
        end
      else
        let highrun = 1
        let pinhigh = pins
        if decision < half
          let restart = 1
        end
      end
      if restart > 0
        echo "threshold at code $code: outside its guessed cell, full search"
        let low = -0.4
        let high = 0.4
        let lowrun = 1
        let highrun = 1
        let halvings = count + 15
      end
    end
    let count = count + 1
  end
  if abs(low) > 0.399 or abs(high) > 0.399
    let failed = failed + 1
  end
  let threshold = 1000 * (pinlow + pinhigh) / 2
  echo "threshold at code $code: $&threshold mV"
  if c = 0
    let span = min(span, -threshold / 1000) * 1
    if threshold > 0
      let failed = failed + 1
    end
  end
  if c = 127
    let span = min(span, threshold / 1000) * 1
    if threshold < 0
      let failed = failed + 1
    end
  end
  if c = 64
    if abs(threshold) > abs(offset64)
      let offset64 = threshold
    end
  end
  if c = lastcode + 1
    let stepmax = max(stepmax, abs(threshold - lastthreshold)) * 1
    if threshold < lastthreshold
      let reversals = reversals + 1
    end
  end
  let lastcode = c
  let lastthreshold = threshold
end

.include slicer_instant.inc

* input bandwidth at code 64 from the pins to the gates, with clk low and then with clk held high
alterparam stepsize = 0
reset
ac dec 50 1e8 1e12
let gateacross = mag((v(xdut.xlatch.gatep) - v(xdut.xlatch.gaten)) / (v(inp) - v(inn)))
let gategain = gateacross[0]
let corner = gategain * 0.7071
let bandlow = 0
meas ac bandlow when gateacross=$&corner fall=1
let clockhigh = 2 * half
alterparam clockrest = $&clockhigh
reset
ac dec 50 1e8 1e12
let gateacross = mag((v(xdut.xlatch.gatep) - v(xdut.xlatch.gaten)) / (v(inp) - v(inn)))
let bandhigh = 0
meas ac bandhigh when gateacross=$&corner fall=1
alterparam clockrest = 0
if bandlow < 1e9 or bandhigh < 1e9 or gategain < 0.3
  let failed = failed + 1
end

let bandghz = min(bandlow, bandhigh) / 1e9
let bandlowghz = bandlow / 1e9

* clock to q and to the strongarm decision, +-5 mV at the pins at dc toggling every period
let toggleamplitude = 0.005 / ctlgain
alterparam stepsize = 0
alterparam toggle = $&toggleamplitude
reset
tran 1p 810p
if time[length(time) - 1] < 809p
  let failed = failed + 1
end
let toq = 0
let todecision = 0
let edgecount = 3
while edgecount < 7
  let edge = 1
  meas tran edge when v(clk)=$&half rise=$&edgecount
  let output = 1
  let decided = 1
  if edgecount = 3 or edgecount = 5
    meas tran output when v(q)=$&half fall=1 from=$&edge
    meas tran decided when v(xdut.outp)=$&half fall=1 from=$&edge
  else
    meas tran output when v(q)=$&half rise=1 from=$&edge
    meas tran decided when v(xdut.outn)=$&half fall=1 from=$&edge
  end
  if output > edge + 100p or decided > edge + 60p
    let failed = failed + 1
  end
  let toq = max(toq, output - edge) * 1
  let todecision = max(todecision, decided - edge) * 1
  let edgecount = edgecount + 1
end
let toq = toq * 1e12
let todecision = todecision * 1e12

* power at 8 GHz, prbs7 at +-20 mV at the pins at dc, 32 periods after two
let prbsamplitude = 0.02 / ctlgain
alterparam toggle = 0
alterparam level = $&prbsamplitude
reset
tran 1p 4300p
if time[length(time) - 1] < 4299p
  let failed = failed + 1
end
let supply = 1
meas tran supply avg i(vdut) from=250p to=4250p
let power = -supply * 2 * half * 1e6

if failed = 0 and reversals = 0 and rises = 127 and falls = 0
  let spanmv = span * 1000
  echo "trim_span_mv = $&spanmv"
  echo "trim_step_max_mv = $&stepmax"
  echo "trim_monotonic = 1"
  echo "offset_mv = $&offset64"
  echo "clk_to_sample_ps = $&sample"
  echo "clk_to_q_ps = $&toq"
  echo "clk_to_decision_ps = $&todecision"
  echo "power_uw = $&power"
  echo "slicer_input_bw_ghz = $&bandghz"
  echo "slicer_input_bw_precharge_ghz = $&bandlowghz"
  echo "slicer_gate_gain = $&gategain"
  echo "slicer_input_cm_v = $&pincommon"
  echo "slicer_drive_cm_v = $&addercommon"
  echo "slicer_drive_res_ohm = $&adderres"
  echo "slicer_ctle2_gain = $&ctlgain"
else
  echo "slicer bench failed: $&failed failed checks, $&reversals reversed steps, dac steps $&rises up and $&falls down"
end
.endc

.end
