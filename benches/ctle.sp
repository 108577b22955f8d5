ctle testbench: one stage loaded by the next, and the ctle2 level

.include $ROOT/spice/ctle2.sp

* supplies, each dut on its own source for the current figures
vsup vdd 0 {vdd}
vdut vddc 0 {vdd}
voff vddo 0 {vdd}
vgnd vss 0 0
vpd pd 0 0
vpdo pdo 0 {vdd}

* bias stand-in: 20 uA reference into a two-fin diode, 10 uA per fin
iref vdd nbias 20u
nref nbias nbias vss vss nmos_slvt l=20n nfin=1 m=2

* the adder output common mode moves like ours: a fixed current in scaled load resistors
vcm cm 0 {vdd - 0.225 * rscale}
vdif dif 0 dc 0 ac 1 sin(0 0.05 8e9)
edp drvp cm dif 0 0.5
edn drvn cm dif 0 -0.5

* resistive adder output as source impedance
rsp drvp inp {1k * rscale}
rsn drvn inn {1k * rscale}

xdut inp inn outp outn nbias 0 pd vddc vss ctle2

* a copy with cal high, both degeneration capacitors switched out
vflat vddf 0 {vdd}
vcal calh 0 {vdd}
xflat inp inn flp fln nbias calh pd vddf vss ctle2
cfp flp vss 3f
cfn fln vss 3f

* 3 fF from each output to ground, a stand-in for the inputs of the two slicers
clp outp vss 3f
cln outn vss 3f

* a second ctle2 held in idle, for the power-down current
* its reference stays on, so the pd switch alone must hold the tails off
irefo vdd nbiaso 20u
nrefo nbiaso nbiaso vss vss nmos_slvt l=20n nfin=1 m=2
xoff cm cm offp offn nbiaso 0 pdo vddo vss ctle2
clpo offp vss 3f
clno offn vss 3f

.control
set noaskquit

* operating point
op
let cm1 = (v(xdut.midp) + v(xdut.midn)) / 2
let cm2 = (v(outp) + v(outn)) / 2
let idut = -i(vdut) * 1e6
let ioff = -i(voff) * 1e6
set cm1v = $&cm1
set cm2v = $&cm2
set iduta = $&idut
set ioffa = $&ioff

* small-signal response at the dut pins
ac dec 100 1e7 5e10
let vin = v(inp) - v(inn)
let g1 = mag((v(xdut.midp) - v(xdut.midn)) / vin)
let g2 = mag((v(outp) - v(outn)) / vin)
let g1dc = g1[0]
let g2dc = g2[0]
let gflat = mag((v(flp) - v(fln)) / vin)
let gflatdc = gflat[0]
set gflatdcv = $&gflatdc
set g1dcv = $&g1dc
set g2dcv = $&g2dc

* peaks of one stage and of the cascade
let n = length(g1)
let k = 1
let kp1 = 0
let kp2 = 0
while k < n
  if g1[k] > g1[kp1]
    let kp1 = k
  end
  if g2[k] > g2[kp2]
    let kp2 = k
  end
  let k = k + 1
end
let g1pk = g1[kp1]
let f1pk = real(frequency[kp1]) / 1e9
let g2pk = g2[kp2]
let f2pk = real(frequency[kp2]) / 1e9
set g1pkv = $&g1pk
set f1pkv = $&f1pk
set g2pkv = $&g2pk
set f2pkv = $&f2pk

* gain at the nyquist frequency, on its own point
ac lin 1 8e9 8e9
let g1at8 = mag((v(xdut.midp) - v(xdut.midn)) / (v(inp) - v(inn)))
let g2at8 = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
let flat8 = mag((v(flp) - v(fln)) / (v(inp) - v(inn)))
let flatdb = 20 * log10(flat8 / $gflatdcv)
set flatdbv = $&flatdb
let pk1db = 20 * log10(g1at8 / $g1dcv)
let pk2db = 20 * log10(g2at8 / $g2dcv)
let drive = 0.15 / mag(v(outp) - v(outn))
set g2at8v = $&g2at8
set pk1dbv = $&pk1db
set pk2dbv = $&pk2db
set drivev = $&drive

* low-frequency compression: input that gives 150 mV out, against the linear gain
dc vdif 0 0.8 2m
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let n = length(vod)
let k = 1
let vx = -1
while k < n
  if vx < 0
    if vod[k] >= 0.15
      let vx = vid[k-1] + (vid[k] - vid[k-1]) * (0.15 - vod[k-1]) / (vod[k] - vod[k-1])
    end
  end
  let k = k + 1
end
let cmpdc = 100 * (1 - 0.15 / ($g2dcv * vx))
set vxv = $&vx
set cmpdcv = $&cmpdc

* compression at 8 GHz: a tone sized for 150 mV out, settled
alter @vdif[sin] = [ 0 $drivev 8e9 ]
tran 0.25p 2.5n 1.5n
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let aout = (vecmax(vod) - vecmin(vod)) / 2
let aoutmv = aout * 1000
let ain = (vecmax(vid) - vecmin(vid)) / 2
let cmp8 = 100 * (1 - aout / (ain * $g2at8v))
let tend = time[length(time) - 1]
set cmp8v = $&cmp8

echo "ctle_dc_gain = $g1dcv"
echo "ctle_peak_gain = $g1pkv"
echo "ctle_peak_ghz = $f1pkv"
echo "ctle_peaking_db = $pk1dbv"
echo "ctle2_dc_gain = $g2dcv"
echo "ctle2_gain_8g = $g2at8v"
echo "ctle2_cal_flatness_db = $flatdbv"
echo "ctle2_peaking_db = $pk2dbv"
echo "ctle2_peak_gain = $g2pkv"
echo "ctle2_peak_ghz = $f2pkv"
echo "ctle_cm_v = $cm1v"
echo "ctle2_cm_v = $cm2v"
echo "ctle2_current_ua = $iduta"
echo "ctle2_idle_ua = $ioffa"
if $vxv > 0
  echo "ctle2_compression_dc_pct = $cmpdcv"
end
if tend > 2.49e-9
  echo "ctle2_out_8g_mv = $&aoutmv"
  echo "ctle2_compression_8g_pct = $cmp8v"
end
.endc
.end
