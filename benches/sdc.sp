sdc testbench: gain, bandwidth, compression and noise from the tap, at the data and parked levels

* supplies, the data copy on its own source for the current figure
vsup vdd 0 {vdd}
vdut vddd 0 {vdd}
vgnd vss 0 0
vpd pd 0 0
vcm vcm 0 {0.7 * vdd}

* bias leaf for each copy from the 20 uA bench reference. A bare diode stand-in sets nbias
* about 20 mV lower at ss than the leaf does, which hides 10% of the tail current.
ibiasd 0 ibiasd 20u
rleakd ibiasd 0 1meg
xbiasd ibiasd pd nbiasd pbiasd vcmd vdd vss bias
ibiasp 0 ibiasp 20u
rleakp ibiasp 0 1meg
xbiasp ibiasp pd nbiasp pbiasp vcmp vdd vss bias

* the tap comes from a bench source behind the termination's 12.5 ohm, and vref from its own
* source behind 50k and 1 pF. The bench resistors are noiseless, so the noise figure is the
* sdc's own.
.csparam vddv = {vdd}

* data level: tap and vref at vdd - 0.1 V
vtapd tapsd 0 dc {vdd - 0.1} ac 1
rtapd tapsd tapd {12.5 * rscale} noisy=0
vrefd refsd 0 {vdd - 0.1}
rrefd refsd refd {50k * rscale} noisy=0
crefd refd vdd {1p * cscale}
xdut tapd refd outpd outnd nbiasd pd vddd vss sdc

* parked level: tap and vref at vdd
vtapp tapsp 0 dc {vdd} ac 1
rtapp tapsp tapp {12.5 * rscale} noisy=0
vrefp refsp 0 {vdd}
rrefp refsp refp {50k * rscale} noisy=0
crefp refp vdd {1p * cscale}
xpark tapp refp outpp outnp nbiasp pd vdd vss sdc

* canceller load on each output: the lpf and two hpf replicas at the 2.5 GHz pole
.subckt canceller_load out vcm vss
rlpf out lpf {2.74k * rscale} noisy=0
clpf lpf vss {15.5f * cscale}
chpfa out hpfa {18f * cscale}
rhpfa hpfa vcm {2.5k * rscale} noisy=0
chpfb out hpfb {18f * cscale}
rhpfb hpfb vcm {2.5k * rscale} noisy=0
.ends canceller_load
xloadpd outpd vcm vss canceller_load
xloadnd outnd vcm vss canceller_load
xloadpp outpp vcm vss canceller_load
xloadnp outnp vcm vss canceller_load

* KLU breaks .noise
.options sparse

.control
set noaskquit

* operating points, the adder reading the data level through the lpf
op
let cm = (v(outpd) + v(outnd)) / 2
let cmadd = (v(xloadpd.lpf) + v(xloadnd.lpf)) / 2
let cmpark = (v(outpp) + v(outnp)) / 2
let idut = -i(vdut) * 1e6
set cmv = $&cm
set cmaddv = $&cmadd
set cmparkv = $&cmpark
set iduta = $&idut

* gain and bandwidth from tap minus vref to the differential output
ac dec 100 1e7 1e11
let hd = mag((v(outpd) - v(outnd)) / (v(tapd) - v(refd)))
let hp = mag((v(outpp) - v(outnp)) / (v(tapp) - v(refp)))
let gd = hd[0]
let gp = hp[0]
let shift = 100 * abs(gp / gd - 1)
let hdb = db(hd / gd)
let h16 = 999
meas ac h16 find hdb at=16e9
let loss16 = -h16
set lossok = 0
if h16 < 999
  set lossok = 1
end
set gdv = $&gd
set gpv = $&gp
set shiftv = $&shift
set loss16v = $&loss16

* a response that stays within 3 dB to the end of the sweep reports the sweep end, 100 GHz
let bw = 1e11
let hmin = vecmin(hdb)
if hmin < -3
  let bw = -1
  meas ac bw when hdb=-3 fall=1
end
set bwok = 0
if bw > 0
  set bwok = 1
end
let bwg = bw / 1e9
set bwv = $&bwg

* incremental gain across +-160 mV of tap against vref, 2 mV apart
let lo = vddv - 0.26
let hi = vddv + 0.06
dc vtapd $&lo $&hi 0.002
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

* input-referred noise from 1 MHz to 16 GHz
noise v(outpd,outnd) vtapd dec 20 1e6 16e9
setplot noise2
let noiseuv = inoise_total * 1e6
set noisev = $&noiseuv
set noiseok = 0
if inoise_total > 0
  set noiseok = 1
end

* idle current
alter vpd dc = $&vddv
op
let idle = -i(vdut) * 1e6
set idlev = $&idle

echo "sdc_gain = $gdv"
echo "sdc_gain_parked = $gpv"
echo "sdc_gain_shift_pct = $shiftv"
echo "sdc_cm_v = $cmv"
echo "sdc_cm_parked_v = $cmparkv"
echo "sdc_adder_cm_v = $cmaddv"
echo "sdc_current_ua = $iduta"
echo "sdc_idle_current_ua = $idlev"
if $bwok
  echo "sdc_bw_ghz = $bwv"
end
if $lossok
  echo "sdc_loss_16g_db = $loss16v"
end
if $compok
  echo "sdc_compression_pct = $c150v"
  echo "sdc_compression_data_pct = $c100v"
end
if $noiseok
  echo "sdc_noise_uv = $noisev"
end
.endc

.end
