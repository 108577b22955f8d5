xtc ac testbench: poles, gains, common mode and supply current of the crosstalk canceller

.include $ROOT/spice/xtc.sp

* supplies, dut on its own source for the current figure
vsup vdd 0 {vdd}
vdut vddx 0 {vdd}
vgnd vss 0 0
vpd pd 0 0

* bias leaf on the bench reference
iref vdd iref 20u
rref vdd iref 1meg
xbias iref pd nbias pbias vcm vdd vss bias

* sdc stand-ins: a differential source behind the 240 ohm load resistors of the drawn sdc,
* at its output common mode of vdd - 0.15 V
vsdc cm 0 {vdd - 0.15}
vdif2 dif2 0 dc 0 ac 1
vdif1 dif1 0 dc 0 ac 0 pulse(0 0.25 100p 10p 10p 1n 2n)
vdif3 dif3 0 dc 0 ac 0
e2p s2p cm dif2 0 0.5
e2n s2n cm dif2 0 -0.5
e1p s1p cm dif1 0 0.5
e1n s1n cm dif1 0 -0.5
e3p s3p cm dif3 0 0.5
e3n s3n cm dif3 0 -0.5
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

* vga codes, both at 7
va2 a2 0 {vdd}
va1 a1 0 {vdd}
va0 a0 0 {vdd}
vb2 b2 0 {vdd}
vb1 b1 0 {vdd}
vb0 b0 0 {vdd}

xdut vp vn n1p n1n n3p n3n outp outn a2 a1 a0 b2 b1 b0 nbias pbias vcm pd vddx vss xtc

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

.control
set noaskquit

* operating point and supply current at codes 7 and 7
op
let ixtc = -i(vdut) * 1e6
let cmout = (v(outp) + v(outn)) / 2
set ixtcv = $&ixtc
set cmoutv = $&cmout

* idle current with pd high
let pdv = supply
alter vpd dc = $&pdv
op
let ioff = -i(vdut) * 1e6
set ioffv = $&ioff
alter vpd dc = 0

* output common mode over every code of both vgas
set cmmaxv = 0
set cmminv = 1
foreach a 0 1 2 3 4 5 6 7
  let a2v = floor($a / 4) * supply
  let a1v = floor(($a - 4 * floor($a / 4)) / 2) * supply
  let a0v = ($a - 2 * floor($a / 2)) * supply
  alter va2 dc = $&a2v
  alter va1 dc = $&a1v
  alter va0 dc = $&a0v
  foreach b 0 1 2 3 4 5 6 7
    let b2v = floor($b / 4) * supply
    let b1v = floor(($b - 4 * floor($b / 4)) / 2) * supply
    let b0v = ($b - 2 * floor($b / 2)) * supply
    alter vb2 dc = $&b2v
    alter vb1 dc = $&b1v
    alter vb0 dc = $&b0v
    op
    let cmk = (v(outp) + v(outn)) / 2
    if cmk > $cmmaxv
      set cmmaxv = $&cmk
    end
    if cmk < $cmminv
      set cmminv = $&cmk
    end
  end
end
let cmshift = ($cmmaxv - $cmminv) * 1000
set cmshiftv = $&cmshift
alter va2 dc = $&supply
alter va1 dc = $&supply
alter va0 dc = $&supply
alter vb2 dc = $&supply
alter vb1 dc = $&supply
alter vb0 dc = $&supply

* victim path: gains at 10 MHz, the lpf pole from the sdc source (45 degrees of lag) and
* its own pole from the lpf input pins, which sets the match with the hpf in the lane
ac dec 100 1e7 1e11
let fend = real(frequency[length(frequency) - 1])
let hmain = (v(outp) - v(outn)) / (v(vp) - v(vn))
let hadd = (v(outp) - v(outn)) / (v(xdut.lp) - v(xdut.ln))
let mainv = mag(hmain[0])
let addv = mag(hadd[0])
set mainvv = $&mainv
set addvv = $&addv
set fend2 = $&fend
let phl = ph((v(xdut.lp) - v(xdut.ln)) / v(dif2))
let pho = ph((v(xdut.lp) - v(xdut.ln)) / (v(vp) - v(vn)))
let n = length(phl)
let flpf = -1
let flo = -1
let k = 1
while k < n
  if flpf < 0
    if phl[k] <= -pi / 4
      let flpf = real(frequency[k - 1] + (frequency[k] - frequency[k - 1]) * (-pi / 4 - phl[k - 1]) / (phl[k] - phl[k - 1]))
    end
  end
  if flo < 0
    if pho[k] <= -pi / 4
      let flo = real(frequency[k - 1] + (frequency[k] - frequency[k - 1]) * (-pi / 4 - pho[k - 1]) / (pho[k] - pho[k - 1]))
    end
  end
  let k = k + 1
end
set flpfv = $&flpf
set flov = $&flo

* lane 1 path: hpf pole at 45 degrees of lead (90 of the differentiator less 45), from the
* sdc source and from the hpf input pins, and the gain at the passband as the first-order
* asymptote of the low-frequency slope
alter vdif2 ac = 0
alter vdif1 ac = 1
ac dec 100 1e7 1e11
let fend = real(frequency[length(frequency) - 1])
let hh = (v(xdut.h1p) - v(xdut.h1n)) / v(dif1)
let hv = (v(outp) - v(outn)) / (v(n1p) - v(n1n))
let phh = ph(hh)
let pho = ph((v(xdut.h1p) - v(xdut.h1n)) / (v(n1p) - v(n1n)))
let n = length(phh)
let fh1 = -1
let fo1 = -1
let k = 1
while k < n
  if fh1 < 0
    if phh[k] <= pi / 4
      let fh1 = real(frequency[k - 1] + (frequency[k] - frequency[k - 1]) * (pi / 4 - phh[k - 1]) / (phh[k] - phh[k - 1]))
    end
  end
  if fo1 < 0
    if pho[k] <= pi / 4
      let fo1 = real(frequency[k - 1] + (frequency[k] - frequency[k - 1]) * (pi / 4 - pho[k - 1]) / (pho[k] - pho[k - 1]))
    end
  end
  let k = k + 1
end
set fo1v = $&fo1
let gv1 = mag(hv[20]) * fh1 / real(frequency[20])
set fh1v = $&fh1
set gv1v = $&gv1
set fend1 = $&fend

* lane 3 path
alter vdif1 ac = 0
alter vdif3 ac = 1
ac dec 100 1e7 1e11
let fend = real(frequency[length(frequency) - 1])
let hh = (v(xdut.h3p) - v(xdut.h3n)) / v(dif3)
let hv = (v(outp) - v(outn)) / (v(n3p) - v(n3n))
let phh = ph(hh)
let pho = ph((v(xdut.h3p) - v(xdut.h3n)) / (v(n3p) - v(n3n)))
let n = length(phh)
let fh3 = -1
let fo3 = -1
let k = 1
while k < n
  if fh3 < 0
    if phh[k] <= pi / 4
      let fh3 = real(frequency[k - 1] + (frequency[k] - frequency[k - 1]) * (pi / 4 - phh[k - 1]) / (phh[k] - phh[k - 1]))
    end
  end
  if fo3 < 0
    if pho[k] <= pi / 4
      let fo3 = real(frequency[k - 1] + (frequency[k] - frequency[k - 1]) * (pi / 4 - pho[k - 1]) / (pho[k] - pho[k - 1]))
    end
  end
  let k = k + 1
end
set fo3v = $&fo3
let gv3 = mag(hv[20]) * fh3 / real(frequency[20])
set fh3v = $&fh3
set gv3v = $&gv3
set fend3 = $&fend

* large-signal gain of the victim path at the long-run level of +-0.25 V
alter vdif3 ac = 0
dc vdif2 -0.3 0.3 5m
let vod = v(outp) - v(outn)
let vid = v(vp) - v(vn)
let dvo = deriv(vod)
let dvi = deriv(vid)
let g = dvo / dvi
let n = length(g)
let k0 = floor(n / 2)
let kh = n - 11
let kl = 10
let cmp = 100 * (1 - (abs(g[kh]) + abs(g[kl])) / (2 * abs(g[k0])))
set cmpv = $&cmp
set dcpts = $&n

* lane 1 path at code 7 with a full 250 mV neighbour edge against a 25 mV one
tran 0.5p 400p
let tend = time[length(time) - 1]
let vin = v(xdut.h1p) - v(xdut.h1n)
let vod = v(outp) - v(outn)
let spk = vecmax(abs(vin))
let opk = vecmax(abs(vod - vod[0]))
set tendl = $&tend
set spkl = $&spk
set opkl = $&opk
alter @vdif1[pulse] = [ 0 0.025 100p 10p 10p 1n 2n ]
tran 0.5p 400p
let tend = time[length(time) - 1]
let vin = v(xdut.h1p) - v(xdut.h1n)
let vod = v(outp) - v(outn)
let spk = vecmax(abs(vin))
let opk = vecmax(abs(vod - vod[0]))
set tends = $&tend
set spks = $&spk
set opks = $&opk

* figures
echo "xtc_current_ua = $ixtcv"
echo "xtc_idle_ua = $ioffv"
echo "adder_cm_v = $cmoutv"
echo "adder_cm_shift_mv = $cmshiftv"
if $fend2 > 0.99e11
  echo "main_gain = $mainvv"
  echo "adder_gain = $addvv"
end
if $fend1 > 0.99e11
  if $fh1v > 0
    echo "vga1_gain_code7 = $gv1v"
  end
end
if $fend3 > 0.99e11
  if $fh3v > 0
    echo "vga3_gain_code7 = $gv3v"
  end
end
let ok = 0
if $fend2 > 0.99e11
  if $fend1 > 0.99e11
    if $fend3 > 0.99e11
      if $flpfv > 0
        if $fh1v > 0
          if $fh3v > 0
            if $flov > 0
              if $fo1v > 0
                if $fo3v > 0
                  let ok = 1
                end
              end
            end
          end
        end
      end
    end
  end
end
if ok > 0
  let lpfg = $flpfv / 1e9
  let h1g = $fh1v / 1e9
  let h3g = $fh3v / 1e9
  let hw = h1g
  let s1 = 100 * ($fh1v / $flpfv - 1)
  let s3 = 100 * ($fh3v / $flpfv - 1)
  let sw = s1
  if abs(s3) > abs(s1)
    let hw = h3g
    let sw = s3
  end
  let t1 = 100 * ($fo1v / $flov - 1)
  let t3 = 100 * ($fo3v / $flov - 1)
  let tw = t1
  if abs(t3) > abs(t1)
    let tw = t3
  end
  let log = $flov / 1e9
  let o1g = $fo1v / 1e9
  let o3g = $fo3v / 1e9
  echo "lpf_fp_ghz = $&lpfg"
  echo "hpf1_fp_ghz = $&h1g"
  echo "hpf3_fp_ghz = $&h3g"
  echo "hpf_fp_ghz = $&hw"
  echo "fp_tracking_source_pct = $&sw"
  echo "lpf_own_fp_ghz = $&log"
  echo "hpf1_own_fp_ghz = $&o1g"
  echo "hpf3_own_fp_ghz = $&o3g"
  echo "fp_tracking_pct = $&tw"
end
if $dcpts = 121
  echo "main_compression_pct = $cmpv"
end
if $tendl > 399e-12
  if $tends > 399e-12
    let spkmv = $spkl * 1000
    let vcmp = 100 * (1 - ($opkl / $opks) / 10)
    echo "vga1_spike_mv = $&spkmv"
    echo "vga1_compression_pct = $&vcmp"
  end
end
.endc
.end
