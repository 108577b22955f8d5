reference shift over a run of 800 equal bits
* the transmitter sits at its mid level, so vref starts at the data mean, then sends zeros for 50 ns

vdd vdd 0 {vdd}
vtx tx 0 pwl(0 {vdd - txswing} 5n {vdd - txswing} {5n + txedge} {vdd - 2 * txswing})
rtx tx pad {txres}
cpad pad 0 {padcap}
vhold hold 0 0
xterm pad tap vref hold vdd 0 term
* the sdc's gate load on tap and vref
ctap tap 0 2f
cref vref 0 2f

.control
tran 20p 55n 0 20p
meas tran before find v(vref) at=5n
meas tran after find v(vref) at=55n
let shift = (before - after) * 1000
echo "vref_longrun_shift_mv = $&shift"
.endc
.end
