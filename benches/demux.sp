demux: two-phase 1:8 demux with PRBS7 at 16 Gb/s

* clock source delays, set after calibration
.param t4=0 t2=0

* own supply of the demux for its power
vsup vdd 0 {vdd}
vdmx vddd 0 {vdd}
vgnd vss 0 0

* SR latch outputs, 50 ohm and 15 ps edges
* Bit n of the pattern is valid from 1000 ps + n x 62.5 ps, even bits on s0
* and odd bits on s180.
vs0 s0src 0 pwl(
+ 0 0 1367.5p 0 1382.5p {vdd} 1492.5p {vdd} 1507.5p 0 1742.5p 0
+ 1757.5p {vdd} 1867.5p {vdd} 1882.5p 0 2117.5p 0 2132.5p {vdd} 2367.5p {vdd}
+ 2382.5p 0 2492.5p 0 2507.5p {vdd} 2742.5p {vdd} 2757.5p 0 2867.5p 0
+ 2882.5p {vdd} 2992.5p {vdd} 3007.5p 0 3117.5p 0 3132.5p {vdd} 3367.5p {vdd}
+ 3382.5p 0 3492.5p 0 3507.5p {vdd} 3992.5p {vdd} 4007.5p 0 4117.5p 0
+ 4132.5p {vdd} 4367.5p {vdd} 4382.5p 0 4742.5p 0 4757.5p {vdd} 4992.5p {vdd}
+ 5007.5p 0 5117.5p 0 5132.5p {vdd} 5242.5p {vdd} 5257.5p 0 5492.5p 0
+ 5507.5p {vdd} 5617.5p {vdd} 5632.5p 0 5742.5p 0 5757.5p {vdd} 6117.5p {vdd}
+ 6132.5p 0 6242.5p 0 6257.5p {vdd} 6617.5p {vdd} 6632.5p 0 6867.5p 0
+ 6882.5p {vdd} 7117.5p {vdd} 7132.5p 0 7367.5p 0 7382.5p {vdd} 7492.5p {vdd}
+ 7507.5p 0 7617.5p 0 7632.5p {vdd} 7742.5p {vdd} 7757.5p 0 7867.5p 0
+ 7882.5p {vdd} 7992.5p {vdd} 8007.5p 0 8117.5p 0 8132.5p {vdd} 8992.5p {vdd}
+ 9007.5p 0)
vs180 s180src 0 pwl(
+ 0 0 1805p 0 1820p {vdd} 1930p {vdd} 1945p 0 2555p 0
+ 2570p {vdd} 2805p {vdd} 2820p 0 3305p 0 3320p {vdd} 3430p {vdd}
+ 3445p 0 3555p 0 3570p {vdd} 3680p {vdd} 3695p 0 4055p 0
+ 4070p {vdd} 4555p {vdd} 4570p 0 4805p 0 4820p {vdd} 4930p {vdd}
+ 4945p 0 5305p 0 5320p {vdd} 5430p {vdd} 5445p 0 5555p 0
+ 5570p {vdd} 5805p {vdd} 5820p 0 6055p 0 6070p {vdd} 6430p {vdd}
+ 6445p 0 6555p 0 6570p {vdd} 6680p {vdd} 6695p 0 6805p 0
+ 6820p {vdd} 6930p {vdd} 6945p 0 7180p 0 7195p {vdd} 7805p {vdd}
+ 7820p 0 7930p 0 7945p {vdd} 8055p {vdd} 8070p 0 8555p 0
+ 8570p {vdd} 8930p {vdd} 8945p 0 9305p 0 9320p {vdd} 9430p {vdd}
+ 9445p 0)
rs0 s0src s0 50
rs180 s180src s180 50

* clocks, 50 ohm and 10 ps edges, two inverters for each clock buffer
* ck4b and ck2b come from complementary sources, so the stand-ins add no skew.
vck4 ck4src 0 pulse(0 {vdd} {t4} 10p 10p 115p 250p)
vck4b ck4bsrc 0 pulse({vdd} 0 {t4} 10p 10p 115p 250p)
vck2 ck2src 0 pulse(0 {vdd} {t2} 10p 10p 240p 500p)
vck2b ck2bsrc 0 pulse({vdd} 0 {t2} 10p 10p 240p 500p)
xbuf4 ck4src ck4 vdd vss standin_clkbuf
xbuf4b ck4bsrc ck4b vdd vss standin_clkbuf
xbuf2 ck2src ck2 vdd vss standin_clkbuf
xbuf2b ck2bsrc ck2b vdd vss standin_clkbuf

xdut s0 s180 ck4 ck4b ck2 ck2b d0 d1 d2 d3 d4 d5 d6 d7 vddd vss demux

* logic input registers and 3 fF of route
* They take their own copy of ck2, so the demux clock pins carry only the demux.
xbuflogic ck2src ck2logic vdd vss standin_clkbuf
xlogic0 d0 ck2logic r0 vdd vss dff
xlogic1 d1 ck2logic r1 vdd vss dff
xlogic2 d2 ck2logic r2 vdd vss dff
xlogic3 d3 ck2logic r3 vdd vss dff
xlogic4 d4 ck2logic r4 vdd vss dff
xlogic5 d5 ck2logic r5 vdd vss dff
xlogic6 d6 ck2logic r6 vdd vss dff
xlogic7 d7 ck2logic r7 vdd vss dff
croute0 d0 vss {3f*cscale}
croute1 d1 vss {3f*cscale}
croute2 d2 vss {3f*cscale}
croute3 d3 vss {3f*cscale}
croute4 d4 vss {3f*cscale}
croute5 d5 vss {3f*cscale}
croute6 d6 vss {3f*cscale}
croute7 d7 vss {3f*cscale}

.subckt standin_clkbuf in out vdd vss
rsrc in a 50
Np1 b a vdd vdd pmos_lvt l=20n nfin=2
Nn1 b a vss vss nmos_lvt l=20n nfin=2
Np2 out b vdd vdd pmos_lvt l=20n nfin=6
Nn2 out b vss vss nmos_lvt l=20n nfin=6
.ends standin_clkbuf

.include $ROOT/spice/demux.sp

.control
set noaskquit
set broken = 0

* prbs7 from the all-ones seed
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0
+ 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0
+ 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0
+ 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0

* clock phases of spice/demux.sp, after the change of s0 that starts a word
let phase4_stated = 97e-12
let phase2_stated = 312.5e-12

* calibration: pin delay of each clock buffer with the sources at zero delay
alterparam t4 = 0
alterparam t2 = 0
reset
tran 1p 1200p 0 1p
let half = v(vdd)[0] / 2
let rise4 = -1
let rise2 = -1
meas tran rise4 when v(ck4)=half rise=2
meas tran rise2 when v(ck2)=half rise=2
if time[length(time) - 1] < 1199e-12 | rise4 < 0 | rise2 < 0
  set broken = 1
end
let delay4 = rise4 - 255e-12
let delay2 = rise2 - 505e-12
set delay4 = "$&delay4"
set delay2 = "$&delay2"
destroy all

* runs: clocks as stated over 17 words, then 15 ps late and 15 ps early over 9
let errors = vector(3)
let words = vector(3)
let power = -1
let phase4 = -1
let phase2 = -1
let latency = -1
foreach run 0 1 2
  if $run = 0
    let lag = 0
    let nwords = 17
    set tstop = 10e-9
  end
  if $run = 1
    let lag = 15e-12
    let nwords = 9
    set tstop = 6e-9
  end
  if $run = 2
    let lag = -15e-12
    let nwords = 9
    set tstop = 6e-9
  end
  let words[$run] = nwords

  * the pattern starts at 1000 ps, a whole number of clock periods
  let t4 = phase4_stated + lag - 5e-12 - $delay4
  let t2 = phase2_stated + lag - 5e-12 - $delay2
  alterparam t4 = $&t4
  alterparam t2 = $&t2
  reset
  tran 1p $tstop 0 1p

  let half = v(vdd)[0] / 2
  let first4 = -1
  let first2 = -1
  meas tran first4 when v(ck4)=half rise=1 td=1000p
  meas tran first2 when v(ck2)=half rise=1 td=1700p
  if time[length(time) - 1] < $tstop - 1e-12 | first4 < 0 | first2 < 0
    set broken = 1
  end

  * word w is taken by the ck2 rising edge at first2 + w x 500 ps
  let wrong = 0
  let w = 0
  while w < nwords
    let tsample = first2 + w * 500e-12
    foreach bit 0 1 2 3 4 5 6 7
      let level = -1
      meas tran level find v(d$bit) at=$&tsample
      if level < -0.1
        set broken = 1
      end
      let sent_bit = sent[8 * w + $bit]
      if level > 0.2 * 2 * half & level < 0.8 * 2 * half
        let wrong = wrong + 1
      else
        if (level > half) <> sent_bit
          let wrong = wrong + 1
        end
      end
    end
    let w = w + 1
  end

  let supply = 1
  meas tran supply avg i(vdmx) from=$&first2 to=$&tsample
  if supply > 0
    set broken = 1
  end
  let used = -supply * 2 * half
  set wrong = "$&wrong"
  set used = "$&used"
  let phase4now = first4 - 1000e-12 - lag
  let phase2now = first2 - 1500e-12 - lag
  let latencynow = (first2 - 1000e-12 - lag) / 62.5e-12
  set phase4now = "$&phase4now"
  set phase2now = "$&phase2now"
  set latencynow = "$&latencynow"
  destroy all

  let errors[$run] = $wrong
  if $run = 0
    let power = $used
    let phase4 = $phase4now
    let phase2 = $phase2now
    let latency = $latencynow
  end
end

if abs(phase4 - phase4_stated) > 1e-12 | abs(phase2 - phase2_stated) > 1e-12
  set broken = 1
end

if $broken = 0
  let demux_errors = errors[0]
  let demux_errors_data_early = errors[1]
  let demux_errors_data_late = errors[2]
  let demux_bits = 8 * words[0]
  let demux_power_uw = 1e6 * power
  let ck4_phase_ps = 1e12 * phase4
  let ck2_phase_ps = 1e12 * phase2
  echo "demux_errors = $&demux_errors"
  echo "demux_bits = $&demux_bits"
  echo "demux_errors_data_early = $&demux_errors_data_early"
  echo "demux_errors_data_late = $&demux_errors_data_late"
  echo "demux_power_uw = $&demux_power_uw"
  echo "ck4_phase_ps = $&ck4_phase_ps"
  echo "ck2_phase_ps = $&ck2_phase_ps"
  echo "demux_latency_ui = $&latency"
else
  echo "demux bench broken: a run ended early, a measure failed or a clock phase was off"
end
.endc

.end
