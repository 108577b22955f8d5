dff: setup, hold and clock-to-q of the demux flip-flop

* pol is the value that the second clock edge must capture. The data pin
* takes pol at ta and leaves it at tb (times at the source).
.param pol=1 ta=200p tb=2n

vsup vdd 0 {vdd}
vgnd vss 0 0

* clock, 4 GHz, rising at 100 ps and 350 ps at the source
vclk clks 0 pulse(0 {vdd} 100p 10p 10p 115p 250p)
rclk clks clkr 50
xck1 clkr clkm vdd vss standin_inv nfin=2
xck2 clkm clk vdd vss standin_inv nfin=4

* data behind a flip-flop output stage, which inverts
vdat dats 0 pwl(0 {vdd*pol} {ta} {vdd*pol} {ta+15p} {vdd*(1-pol)} {tb} {vdd*(1-pol)} {tb+15p} {vdd*pol})
rdat dats datr 50
xdrv datr d vdd vss standin_inv nfin=3

xdut d clk q vdd vss dff

* next flip-flop of the demux as the load
xnext q clk qnext vdd vss dff

.subckt standin_inv a y vdd vss nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin={nfin}
Nn y a vss vss nmos_lvt l=20n nfin={nfin}
.ends standin_inv

.control
set noaskquit
set broken = 0
let edge = 350e-12
let tcq = vector(2)
let setup = vector(2)
let hold = vector(2)

* nominal clock-to-q, data settled 150 ps ahead of the edge
foreach value 1 0
  alterparam pol = $value
  alterparam ta = 200e-12
  alterparam tb = 2e-9
  reset
  tran 0.5p 600p 0 0.5p
  let half = v(vdd)[0] / 2
  let tclk = -1
  let tq = -1
  meas tran tclk when v(clk)=half rise=2
  meas tran tq when v(q)=half cross=last
  if time[length(time) - 1] < 599e-12 | tclk < 0 | tq < tclk
    set broken = 1
  end
  let delay = tq - tclk
  set delay = "$&delay"
  destroy all
  let tcq[$value] = $delay
end

* data offset by bisection, where lo must fail and hi must pass
* kind 0 is setup, 1 is hold
foreach kind 0 1
  foreach value 1 0
    if $kind = 0
      let lo = -20e-12
      let hi = 100e-12
    else
      let lo = -60e-12
      let hi = 60e-12
    end
    let found = 0
    let step = 0
    repeat 14
      if step = 0
        let try = lo
      else
        if step = 1
          let try = hi
        else
          let try = (lo + hi) / 2
        end
      end
      if $kind = 0
        let ta = edge - try
        let tb = 2e-9
      else
        let ta = 240e-12
        let tb = edge + try
      end
      let limit = tcq[$value]
      set limit = "$&limit"
      alterparam pol = $value
      alterparam ta = $&ta
      alterparam tb = $&tb
      reset
      tran 0.5p 600p 0 0.5p

      let half = v(vdd)[0] / 2
      let tclk = -1
      let tdat = -1
      let tq = -1
      let qend = -1
      meas tran tclk when v(clk)=half rise=2
      if $kind = 0
        meas tran tdat when v(d)=half cross=1
      else
        meas tran tdat when v(d)=half cross=2
      end
      meas tran tq when v(q)=half cross=last
      meas tran qend find v(q) at=590e-12
      if time[length(time) - 1] < 599e-12 | tclk < 0 | tdat < 0 | qend < 0
        set broken = 1
      end
      let good = 0
      if (qend > half) = $value
        if tq > tclk
          if tq - tclk <= 1.1 * $limit
            let good = 1
          end
        end
      end
      if $kind = 0
        let offset = tclk - tdat
      else
        let offset = tdat - tclk
      end
      set good = "$&good"
      set offset = "$&offset"
      destroy all

      if step = 0 & $good = 1
        set broken = 1
      end
      if step = 1 & $good = 0
        set broken = 1
      end
      if step > 1
        if $good = 1
          let hi = try
        else
          let lo = try
        end
      end
      if $good = 1
        let found = $offset
      end
      let step = step + 1
    end
    if $kind = 0
      let setup[$value] = found
    else
      let hold[$value] = found
    end
  end
end

if $broken = 0
  let setup_ps = 1e12 * vecmax(setup)
  let hold_ps = 1e12 * vecmax(hold)
  let clk_to_q_ps = 1e12 * vecmax(tcq)
  let setup_rise_ps = 1e12 * setup[1]
  let setup_fall_ps = 1e12 * setup[0]
  let hold_rise_ps = 1e12 * hold[1]
  let hold_fall_ps = 1e12 * hold[0]
  let clk_to_q_rise_ps = 1e12 * tcq[1]
  let clk_to_q_fall_ps = 1e12 * tcq[0]
  echo "setup_rise_ps = $&setup_rise_ps"
  echo "setup_fall_ps = $&setup_fall_ps"
  echo "hold_rise_ps = $&hold_rise_ps"
  echo "hold_fall_ps = $&hold_fall_ps"
  echo "clk_to_q_rise_ps = $&clk_to_q_rise_ps"
  echo "clk_to_q_fall_ps = $&clk_to_q_fall_ps"
  echo "setup_ps = $&setup_ps"
  echo "hold_ps = $&hold_ps"
  echo "clk_to_q_ps = $&clk_to_q_ps"
else
  echo "dff bench broken: a run ended early, a measure failed or a search end was wrong"
end
.endc

.end
