reference shift over a run of 800 equal bits
* the transmitter sits at its mid level, so the tap starts at the data mean, then sends zeros for 50 ns

.include $ROOT/spice/frontend.sp

vsup vdd 0 {vdd}
vgnd vss 0 0
vpd pd 0 0
vhigh high 0 {vdd}
iref vdd nbias 20u
nref nbias nbias vss vss nmos_slvt l=20n nfin=2 m=1

vtx tx 0 pwl(0 {vdd - txswing} 5n {vdd - txswing} {5n + txedge} {vdd - 2 * txswing})
rtx tx pad {txres}
cpad pad vss {padcap}

* refsel on the dac at code 32, within a few steps of the data mean at every corner
xfe pad outp outn high vss vss vss vss vss high nbias pd vdd vss frontend
clp outp vss {25f * cscale}
cln outn vss {25f * cscale}

.control
set noaskquit
tran 20p 55n 0 20p
let ended = time[length(time) - 1]
let before = -1
let after = -1
let tapbefore = -1
let tapafter = -1
meas tran before find v(xfe.vref) at=5n
meas tran after find v(xfe.vref) at=55n
meas tran tapbefore find v(xfe.tap) at=5n
meas tran tapafter find v(xfe.tap) at=55n
let ok = (ended ge 55e-9 * 0.999999) and (before gt 0) and (after gt 0) and (tapafter gt 0) and (tapbefore - tapafter gt 0.05)
let shift = abs(before - after) * 1000
if ok
  echo "vref_longrun_shift_mv = $&shift"
else
  echo "term_longrun: run ended at $&ended or a measure failed"
end
.endc
.end
