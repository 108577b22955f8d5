xtc residual testbench: adder output with one synthetic aggressor against its vga code

.include $ROOT/spice/xtc.sp

.param beta1 = 35p
.param beta3 = 17.5p
.param ui = 62.5p
.param cpole = 31.831f

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0
vpd pd 0 0

* bias leaf on the bench reference
iref vdd iref 20u
rref vdd iref 1meg
xbias iref pd nbias pbias vcm vdd vss bias

* aggressor shape: nrz at 16 Gb/s with 10 ps edges, 250 mV differential, through one pole at
* 5 GHz (1k with cpole) as a stand-in for the received neighbour; the capacitor current gives its slope
vbits bits 0 pwl(0 -0.125 {2*ui} -0.125 {2*ui+10p} 0.125 {5*ui} 0.125 {5*ui+10p} -0.125
+ {6*ui} -0.125 {6*ui+10p} 0.125 {7*ui} 0.125 {7*ui+10p} -0.125 {10*ui} -0.125 {10*ui+10p} 0.125
+ {12*ui} 0.125 {12*ui+10p} -0.125)
rpole bits agg 1k
cpole agg slope {cpole}
vslope slope 0 0

* aggressor select: en1 drives lane 1, en3 lane 3
ven1 en1 0 1
ven3 en3 0 0

* sdc stand-ins: the 240 ohm load resistors of the drawn sdc at its output common mode of
* vdd - 0.15 V; the victim carries the far-end crosstalk of the active neighbour, -beta times its slope
bn1p s1p 0 v = {vdd - 0.15} + v(en1) * v(agg) / 2
bn1n s1n 0 v = {vdd - 0.15} - v(en1) * v(agg) / 2
bn3p s3p 0 v = {vdd - 0.15} + v(en3) * v(agg) / 2
bn3n s3n 0 v = {vdd - 0.15} - v(en3) * v(agg) / 2
bvp s2p 0 v = {vdd - 0.15} - (v(en1) * beta1 + v(en3) * beta3) * i(vslope) / cpole / 2
bvn s2n 0 v = {vdd - 0.15} + (v(en1) * beta1 + v(en3) * beta3) * i(vslope) / cpole / 2
r2p s2p vp {240 * rscale}
r2n s2n vn {240 * rscale}
r1p s1p n1p {240 * rscale}
r1n s1n n1n {240 * rscale}
r3p s3p n3p {240 * rscale}
r3n s3n n3n {240 * rscale}

* the other loads of each sdc in the lane: lanes 1 and 3 hang their hpf on the lane 2 sdc,
* and each neighbour sdc also drives its own lpf and its other neighbour's hpf
xload1 vp vn w1p w1n vcm vss hpf
xload3 vp vn w3p w3n vcm vss hpf
xown1 n1p n1n o1p o1n vss lpf
xother1 n1p n1n t1p t1n vcm vss hpf
xown3 n3p n3n o3p o3n vss lpf
xother3 n3p n3n t3p t3n vcm vss hpf

* vga codes
va2 a2 0 0
va1 a1 0 0
va0 a0 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

xdut vp vn n1p n1n n3p n3n outp outn a2 a1 a0 b2 b1 b0 nbias pbias vcm pd vdd vss xtc

* load: stand-in for the ctle input stage (32-fin pair, split 150 uA tails, 3k with 25 fF)
nl1 dl1 outp sl1 vss nmos_slvt l=20n nfin=4 m=8
nl2 dl2 outn sl2 vss nmos_slvt l=20n nfin=4 m=8
nlt1 sl1 nbias vss vss nmos_slvt l=20n nfin=5 m=3
nlt2 sl2 nbias vss vss nmos_slvt l=20n nfin=5 m=3
rls sl1 sl2 {3k * rscale}
cls sl1 sl2 {25f * cscale}
rll1 vdd dl1 {1.5k * rscale}
rll2 vdd dl2 {1.5k * rscale}

.csparam supply = {vdd}
.csparam tstop = {15 * ui}

.control
set noaskquit
set tstopv = $&tstop

* each neighbour alone with the other vga at code 0, every code of the active vga
foreach lane 1 3
  if $lane = 1
    alter ven1 dc = 1
    alter ven3 dc = 0
  else
    alter ven1 dc = 0
    alter ven3 dc = 1
  end
  set okv = 1
  set bestv = 0
  set ppbest = 1e9
  set ppoff = -1
  foreach code 0 1 2 3 4 5 6 7
    let c2v = floor($code / 4) * supply
    let c1v = floor(($code - 4 * floor($code / 4)) / 2) * supply
    let c0v = ($code - 2 * floor($code / 2)) * supply
    if $lane = 1
      alter va2 dc = $&c2v
      alter va1 dc = $&c1v
      alter va0 dc = $&c0v
    else
      alter vb2 dc = $&c2v
      alter vb1 dc = $&c1v
      alter vb0 dc = $&c0v
    end
    tran 0.5p $tstopv
    let tend = time[length(time) - 1]
    if tend > 0.999 * $tstopv
      let od = v(outp) - v(outn)
      let pp = (vecmax(od) - vecmin(od)) * 1000
      if $code = 0
        set ppoff = $&pp
        echo n{$lane}_pp_off_mv = $ppoff
      else
        if $ppoff > 0
          let r = pp / $ppoff
          echo n{$lane}_pp_code{$code}_mv = $&pp
          echo n{$lane}_residual_ratio_code{$code} = $&r
        end
        if pp < $ppbest
          set ppbest = $&pp
          set bestv = $code
        end
      end
    else
      set okv = 0
    end
  end
  if $lane = 1
    alter va2 dc = 0
    alter va1 dc = 0
    alter va0 dc = 0
  else
    alter vb2 dc = 0
    alter vb1 dc = 0
    alter vb0 dc = 0
  end

  * the best code only when every run of this neighbour reached its end
  if $okv = 1
    if $ppoff > 0
      let rb = $ppbest / $ppoff
      echo n{$lane}_best_code = $bestv
      echo n{$lane}_residual_ratio = $&rb
    end
  end
end
.endc
.end
