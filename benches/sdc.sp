sdc testbench: gain, bandwidth and compression from the tap, at the data and parked levels

* supplies, the data copy on its own source for the current figure
vsup vdd 0 {vdd}
vdut vddd 0 {vdd}
vgnd vss 0 0
vpd pd 0 0
vhold hold 0 0

* bias stand-in: 20 uA reference into a two-fin diode, 10 uA per fin, one for each copy
irefd vdd nbiasd 20u
nrefd nbiasd nbiasd vss vss nmos_slvt l=20n nfin=2 m=1
irefp vdd nbiasp 20u
nrefp nbiasp nbiasp vss vss nmos_slvt l=20n nfin=2 m=1

* the tap is driven from the bench transmitter through the pad and the termination. The sdc
* reference comes from a bench source through the term filter's 50k and 1 pF, so that tap and
* vref can be set apart.
.param tapgain = {25 * rscale / (50 * rscale + txres)}
.csparam vddv = {vdd}
.csparam tapgainv = {tapgain}

* data level: vref at vdd - 0.1 V
vtxd txd 0 dc {vdd - 0.1 / tapgain} ac 1
rtxd txd padd {txres}
cpadd padd vss {padcap}
xtermd padd tapd unusedd hold vdd vss term
vrefd refsd 0 {vdd - 0.1}
rrefd refsd refd {50k * rscale}
crefd refd vdd {1p * cscale}
xdut tapd refd outpd outnd nbiasd pd vddd vss sdc

* parked level: line and vref at vdd
vtxp txp 0 dc {vdd} ac 1
rtxp txp padp {txres}
cpadp padp vss {padcap}
xtermp padp tapp unusedp hold vdd vss term
vrefp refsp 0 {vdd}
rrefp refsp refp {50k * rscale}
crefp refp vdd {1p * cscale}
xpark tapp refp outpp outnp nbiasp pd vdd vss sdc

* 25 fF per output stands in for its lpf and two hpf replicas
cloadpd outpd vss {25f * cscale}
cloadnd outnd vss {25f * cscale}
cloadpp outpp vss {25f * cscale}
cloadnp outnp vss {25f * cscale}

.control
set noaskquit

* operating point at the data level
op
let cm = (v(outpd) + v(outnd)) / 2
let idut = -i(vdut) * 1e6
set cmv = $&cm
set iduta = $&idut

* gain and bandwidth from the tap to the differential output
ac dec 100 1e7 1e11
let hd = mag((v(outpd) - v(outnd)) / (v(tapd) - v(refd)))
let hp = mag((v(outpp) - v(outnp)) / (v(tapp) - v(refp)))
let gd = hd[0]
let gp = hp[0]
let shift = 100 * abs(gp / gd - 1)
let hdb = db(hd / gd)
let bw = -1
meas ac bw when hdb=-3 fall=1
let bwg = bw / 1e9
set gdv = $&gd
set shiftv = $&shift
set bwv = $&bwg
set bwok = 0
if bw > 0
  set bwok = 1
end

* incremental gain across +-160 mV of tap against vref, 2 mV apart
let lo = vddv - (0.1 + 0.16) / tapgainv
let hi = vddv - (0.1 - 0.16) / tapgainv
let st = 0.002 / tapgainv
dc vtxd $&lo $&hi $&st
let x = v(tapd) - v(refd)
let g = deriv(v(outpd) - v(outnd)) / deriv(x)
let g0 = -1
meas dc g0 find g when x=0
let c150 = vecmax(100 * abs(g / g0 - 1) * (abs(x) le 0.1501))
let c100 = vecmax(100 * abs(g / g0 - 1) * (abs(x) le 0.1001))
set c150v = $&c150
set c100v = $&c100
set compok = 0
if g0 > 0
  set compok = 1
end

* idle current
alter vpd dc = $&vddv
op
let idle = -i(vdut) * 1e6
set idlev = $&idle

echo "sdc_gain = $gdv"
echo "sdc_gain_shift_pct = $shiftv"
echo "sdc_cm_v = $cmv"
echo "sdc_current_ua = $iduta"
echo "sdc_idle_current_ua = $idlev"
if $bwok
  echo "sdc_bw_ghz = $bwv"
end
if $compok
  echo "sdc_compression_pct = $c150v"
  echo "sdc_compression_data_pct = $c100v"
end
.endc

.end
