term testbench: tracking ripple on PRBS7 at 16 and 8 Gb/s, and the reference levels

.include $ROOT/spice/frontend.sp

* supplies and bias stand-in: 20 uA reference into a two-fin diode, 10 uA per fin
vsup vdd 0 {vdd}
vgnd vss 0 0
vpd pd 0 0
vhigh high 0 {vdd}
iref vdd nbias 20u
nref nbias nbias vss vss nmos_slvt l=20n nfin=2 m=1

* PRBS7 behind txres from the mid level, written by make stimulus
.include $ROOT/build/stimulus/prbs7_16g.pwl
.include $ROOT/build/stimulus/prbs7_8g.pwl

* tracking at 16 Gb/s
rtx16 tx16 pad16 {txres}
cpad16 pad16 vss {padcap}
xfe16 pad16 outp16 outn16 high vss vss vss vss vss vss nbias pd vdd vss frontend

* 25 fF per sdc output stands in for its lpf and two hpf replicas
cl16p outp16 vss {25f * cscale}
cl16n outn16 vss {25f * cscale}

* tracking at 8 Gb/s
rtx8 tx8 pad8 {txres}
cpad8 pad8 vss {padcap}
xfe8 pad8 outp8 outn8 vss vss vss vss vss vss vss nbias pd vdd vss frontend
cl8p outp8 vss {25f * cscale}
cl8n outn8 vss {25f * cscale}

* the dac at mid code in data, as in the lane run
rtxd tx16 padd {txres}
cpadd padd vss {padcap}
xfed padd outpd outnd high vss vss vss vss vss high nbias pd vdd vss frontend
cldp outpd vss {25f * cscale}
cldn outnd vss {25f * cscale}

* parked line, once with each reference
rtxp high padp {txres}
cpadp padp vss {padcap}
xfep padp outpp outnp vss vss vss vss vss vss vss nbias pd vdd vss frontend
clpp outpp vss {25f * cscale}
clpn outnp vss {25f * cscale}
rtxq high padq {txres}
cpadq padq vss {padcap}
xfeq padq outpq outnq high vss vss vss vss vss high nbias pd vdd vss frontend
clqp outpq vss {25f * cscale}
clqn outnq vss {25f * cscale}

.control
set noaskquit

* 34 periods at 16 Gb/s and 17 at 8 Gb/s both end at 269.875 ns, over five filter time
* constants at ss. The max step of 5 ps gives the same ripple as 1 ps within 0.04 mV.
let stop = 269.875e-9
tran 1p 269.875n 0 5p
let ended = time[length(time) - 1]

let start16 = stop - 127 * 62.5e-12
let start8 = stop - 127 * 125e-12
let vmax16 = -1
let vmin16 = -1
let vref16 = -1
let tap16 = -1
let vmax8 = -1
let vmin8 = -1
let dmax = -1
let dmin = -1
meas tran vmax16 max v(xfe16.vref) from=$&start16 to=$&stop
meas tran vmin16 min v(xfe16.vref) from=$&start16 to=$&stop
meas tran vref16 avg v(xfe16.vref) from=$&start16 to=$&stop
meas tran tap16 avg v(xfe16.tap) from=$&start16 to=$&stop
meas tran vmax8 max v(xfe8.vref) from=$&start8 to=$&stop
meas tran vmin8 min v(xfe8.vref) from=$&start8 to=$&stop
meas tran dmax max v(xfed.vref) from=$&start16 to=$&stop
meas tran dmin min v(xfed.vref) from=$&start16 to=$&stop

* levels at the end of the run, where nothing parked has moved since the operating point
let supply = v(vdd)[length(time) - 1]
let parked = v(xfep.vref)[length(time) - 1]
let selected = v(xfeq.vref)[length(time) - 1]
let dac = v(xfeq.vdac)[length(time) - 1]

let ok = (ended ge stop * 0.999999) and (vmin16 gt 0) and (tap16 gt 0) and (vmin8 gt 0) and (dmin gt 0)
let ripple = 1000 * (vmax16 - vmin16)
let ripple8 = 1000 * (vmax8 - vmin8)
let offset = 1000 * (vref16 - tap16)
let tapdrop = 1000 * (supply - tap16)
let dacripple = 1000 * (dmax - dmin)
let parkdrop = 1000 * (supply - parked)
let selecterror = 1000 * (selected - dac)
if ok
  echo "vref_ripple_mv = $&ripple"
  echo "vref_ripple_8g_mv = $&ripple8"
  echo "vref_offset_mv = $&offset"
  echo "tap_data_drop_mv = $&tapdrop"
  echo "vref_dac_ripple_mv = $&dacripple"
  echo "vref_parked_drop_mv = $&parkdrop"
  echo "vref_select_error_mv = $&selecterror"
else
  echo "term: run ended at $&ended or a measure failed"
end
.endc

.end
