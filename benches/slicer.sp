slicer testbench: trim characteristic, sampling instant, input bandwidth, clock to q and power

.include $ROOT/spice/slicer.sp

* the model bench runs its slicer .noise on this circuit, and klu gives wrong .noise results
.options sparse

* supplies, the slicer on its own source for the power figure
vsup vdd 0 {vdd}
vdut vdut 0 {vdd}
vclock clocksupply 0 {vdd}
vgnd vss 0 0

.param cm=0.475 offset=0 stepsize=0 steptime=1n ramp=5p toggle=0 level=0
.param clockrest=0 charge=0 injectat=1n probe=0
.param b6=1 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0

* differential input: a dc part, a step, a toggle every period and a prbs7 stretch
vdc base 0 {offset} ac {1 - probe}
vstep step base pwl(0 {-stepsize} {steptime} {-stepsize} {steptime + ramp} {stepsize})
vtoggle toggle step pulse({-toggle} {toggle} 118p 10p 10p 115p 250p)
vdata data toggle pwl(0 {-level} 117.5p {-level} 132.5p {level} 492.5p {level} 507.5p {-level}
+ 617.5p {-level} 632.5p {level} 742.5p {level} 757.5p {-level} 867.5p {-level} 882.5p {level}
+ 992.5p {level} 1007.5p {-level} 1242.5p {-level} 1257.5p {level} 1867.5p {level} 1882.5p {-level}
+ 1992.5p {-level} 2007.5p {level} 2117.5p {level} 2132.5p {-level} 2617.5p {-level} 2632.5p {level}
+ 2992.5p {level} 3007.5p {-level} 3367.5p {-level} 3382.5p {level} 3492.5p {level} 3507.5p {-level}
+ 3742.5p {-level} 3757.5p {level} 3867.5p {level} 3882.5p {-level} 4117.5p {-level} 4132.5p {level})
vcm common 0 {cm}
ep sourcep common data 0 0.5
en sourcen common data 0 -0.5

* ctle2 output stand-in: its 1.5k load resistor on each side and its wire
* the stand-in is kept noiseless because its noise is counted with the ctle
rsp sourcep inp {1.5k * rscale} noisy=0
rsn sourcen inn {1.5k * rscale} noisy=0
cwp inp vss {wirecap}
cwn inn vss {wirecap}

* clock: 0 to vdd behind 50 ohm with 10 ps edges, then an inverter pair as the clock buffer's last stages
vck clocksource 0 pulse({clockrest} {vdd} 50p 10p 10p 52.5p 125p)
rck clocksource clockin 50
nck1p clockmid clockin clocksupply clocksupply pmos_slvt l=20n nfin=2 m=1
nck1n clockmid clockin vss vss nmos_slvt l=20n nfin=2 m=1
nck2p clk clockmid clocksupply clocksupply pmos_slvt l=20n nfin=4 m=2
nck2n clk clockmid vss vss nmos_slvt l=20n nfin=4 m=2
cwc clk vss {wirecap}

* trim code from the logic
vt6 trim6 0 {b6 * vdd}
vt5 trim5 0 {b5 * vdd}
vt4 trim4 0 {b4 * vdd}
vt3 trim3 0 {b3 * vdd}
vt2 trim2 0 {b2 * vdd}
vt1 trim1 0 {b1 * vdd}
vt0 trim0 0 {b0 * vdd}

xdut inp inn clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 q qb vdut vss slicer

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
let previous = 0
let code = 0
let bit = 0
let b = 0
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
let pass = 0
let guessed = 0
let guess = 0
let guard = 0
let slope = 0
let searching = 0
let halvings = 0
let lowrun = 0
let highrun = 0
let restart = 0
let lastmiddle = 0
let firstmiddle = 0
let firstcode = 0
let known = vector(128)

* trim ladders at every code, clk low
let code = 0
while code < 128
  let bit = 0
  while bit < 7
    let b = floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1))
    alterparam b{$&bit} = $&b
    let bit = bit + 1
  end
  reset
  op
  let gate = v(xdut.xlatch.gatep) - v(xdut.xlatch.gaten)
  if code > 0
    if gate > previous
      let rises = rises + 1
    else
      let falls = falls + 1
    end
  end
  let previous = gate
  let code = code + 1
end
let half = v(vdd) / 2

* threshold at the pins
* Each code takes 14 halvings of a dc input between -0.4 and 0.4 V. After the first code the
* search starts from the cell of that grid which holds a guess and its guard, so it ends in the
* same 49 uV cell. An end of the cell that the halvings never left is run once to confirm that
* the decision flips inside it, and the full span is searched when it does not. The ends and the
* msb carry are taken at both common modes.
foreach common 0.45 0.50
  alterparam cm = $common
  let pass = pass + 1
  let lastcode = -2
  if $common < 0.47
    set codes = ( 0 1 31 32 63 64 65 95 96 126 127 )
  else
    set codes = ( 0 1 63 64 65 126 127 )
  end
  foreach code $codes
    let c = $code
    let bit = 0
    while bit < 7
      let b = floor(c / 2^bit) - 2 * floor(c / 2^(bit + 1))
      alterparam b{$&bit} = $&b
      let bit = bit + 1
    end

    * guess from the codes done at this common mode, or from the first common mode
    let guessed = 0
    if pass = 1 and lastcode > -1
      let slope = 0.003
      if lastcode > firstcode
        let slope = (lastmiddle - firstmiddle) / (lastcode - firstcode)
      end
      let guess = lastmiddle + slope * (c - lastcode)
      let guard = 0.0015 + 0.00003 * (c - lastcode)
      let guessed = 1
    end
    if pass = 2
      let guess = known[c]
      let guard = 0.005
      if lastcode > -1
        let guess = known[c] + lastmiddle - known[lastcode]
        let guard = 0.0015
      end
      let guessed = 1
    end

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
      meas tran pins find across at=180p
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
          echo "threshold at code $code, cm $common: outside its guessed cell, full search"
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
    echo "threshold at code $code, cm $common: $&threshold mV"
    let lastmiddle = (low + high) / 2
    if lastcode < -1
      let firstcode = c
      let firstmiddle = lastmiddle
    end
    if pass = 1
      let known[c] = lastmiddle
    end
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
end

.include slicer_instant.inc

* input bandwidth at code 64, the gates with clk low and then with clk held high
alterparam stepsize = 0
reset
ac dec 50 1e8 1e12
let gateacross = mag(v(xdut.xlatch.gatep) - v(xdut.xlatch.gaten))
let gategain = gateacross[0]
let corner = gategain * 0.7071
let bandlow = 0
meas ac bandlow when gateacross=$&corner fall=1
let clockhigh = 2 * half
alterparam clockrest = $&clockhigh
reset
ac dec 50 1e8 1e12
let gateacross = mag(v(xdut.xlatch.gatep) - v(xdut.xlatch.gaten))
let bandhigh = 0
meas ac bandhigh when gateacross=$&corner fall=1
alterparam clockrest = 0
if bandlow < 1e9 or bandhigh < 1e9 or gategain < 0.3
  let failed = failed + 1
end

let bandghz = min(bandlow, bandhigh) / 1e9
let bandlowghz = bandlow / 1e9

* clock to q and to the strongarm decision, +-5 mV toggling every period
alterparam stepsize = 0
alterparam toggle = 0.005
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

* power at 8 GHz, prbs7 at +-20 mV, 32 periods after two
alterparam toggle = 0
alterparam level = 0.02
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
else
  echo "slicer bench failed: $&failed failed checks, $&reversals reversed steps, dac steps $&rises up and $&falls down"
end
.endc

.end
