xtc residual testbench: transfers from each sdc to the adder output at every vga code

.include $ROOT/spice/xtc.sp
.include $ROOT/spice/ctle2.sp

* supplies
vsup vdd 0 {vdd}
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
vdif1 dif1 0 dc 0 ac 0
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

* vga codes
va2 a2 0 {vdd}
va1 a1 0 {vdd}
va0 a0 0 {vdd}
vb2 b2 0 {vdd}
vb1 b1 0 {vdd}
vb0 b0 0 {vdd}

xdut vp vn n1p n1n n3p n3n outp outn a2 a1 a0 b2 b1 b0 nbias pbias vcm pd vdd vss xtc

* load: the equaliser itself, flat
vcal cal 0 0
xload outp outn eqp eqn nbias cal pd vdd vss ctle2
ceqp eqp vss 3f
ceqn eqn vss 3f

.csparam supply = {vdd}

.control
set noaskquit

* both vgas at each code, one sdc driven at a time
foreach code 0 1 2 3 4 5 6 7
  let c2v = floor($code / 4) * supply
  let c1v = floor(($code - 4 * floor($code / 4)) / 2) * supply
  let c0v = ($code - 2 * floor($code / 2)) * supply
  alter va2 dc = $&c2v
  alter va1 dc = $&c1v
  alter va0 dc = $&c0v
  alter vb2 dc = $&c2v
  alter vb1 dc = $&c1v
  alter vb0 dc = $&c0v

  alter vdif2 ac = 1
  alter vdif1 ac = 0
  alter vdif3 ac = 0
  ac dec 50 1e7 1e11
  let h = v(outp) - v(outn)
  wrdata main_code{$code}.txt h

  alter vdif2 ac = 0
  alter vdif1 ac = 1
  ac dec 50 1e7 1e11
  let h = v(outp) - v(outn)
  wrdata lane1_code{$code}.txt h

  alter vdif1 ac = 0
  alter vdif3 ac = 1
  ac dec 50 1e7 1e11
  let h = v(outp) - v(outn)
  wrdata lane3_code{$code}.txt h
  alter vdif3 ac = 0
end
.endc
.end
