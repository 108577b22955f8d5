term testbench: tracking ripple on PRBS7 at 16 and 8 Gb/s, and the reference levels

.include $ROOT/spice/frontend.sp

* the PRBS runs (phase 1) and the parked levels (phase 2) are separate circuits
.param phase = 1

* supplies and bias stand-in: 20 uA reference into a two-fin diode, 10 uA per fin
vsup vdd 0 {vdd}
vgnd vss 0 0
vpd pd 0 0
vhigh high 0 {vdd}
iref vdd nbias 20u
nref nbias nbias vss vss nmos_slvt l=20n nfin=2 m=1

.if (phase == 1)

* term and sdc without the dac, which refsel low leaves idle. A source at the data mean
* stands in for vdac behind the open switch.
vdac vdac 0 {vdd - txswing / 2}

* PRBS7 behind txres from the mid level, written by make stimulus
.include $ROOT/build/stimulus/prbs7_16g.pwl
.include $ROOT/build/stimulus/prbs7_8g.pwl

* tracking at 16 Gb/s
rtx16 tx16 pad16 {txres}
cpad16 pad16 vss {padcap}
xterm16 pad16 tap16 vref16 vdac vss vdd vss term
xsdc16 tap16 vref16 outp16 outn16 nbias pd vdd vss sdc

* 25 fF per sdc output stands in for its lpf and two hpf replicas
cl16p outp16 vss {25f * cscale}
cl16n outn16 vss {25f * cscale}

* tracking at 8 Gb/s
rtx8 tx8 pad8 {txres}
cpad8 pad8 vss {padcap}
xterm8 pad8 tap8 vref8 vdac vss vdd vss term
xsdc8 tap8 vref8 outp8 outn8 nbias pd vdd vss sdc
cl8p outp8 vss {25f * cscale}
cl8n outn8 vss {25f * cscale}

.else

* parked line, once with the tracking filter and once with the dac at code 32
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

.endif

.control
set noaskquit

* 34 periods at 16 Gb/s and 17 at 8 Gb/s both end at 269.875 ns. The filters start at the
* data mean, because each transmitter sits at its mid level for the operating point.
save v(vref16) v(tap16) v(vref8) v(vdd)
let stop = 269.875e-9
tran 1p 269.875n 0 5p
let ended = time[length(time) - 1]

let start16 = stop - 127 * 62.5e-12
let start8 = stop - 127 * 125e-12
let vmax16 = -1
let vmin16 = -1
let mean16 = -1
let tapmean16 = -1
let vmax8 = -1
let vmin8 = -1
meas tran vmax16 max v(vref16) from=$&start16 to=$&stop
meas tran vmin16 min v(vref16) from=$&start16 to=$&stop
meas tran mean16 avg v(vref16) from=$&start16 to=$&stop
meas tran tapmean16 avg v(tap16) from=$&start16 to=$&stop
meas tran vmax8 max v(vref8) from=$&start8 to=$&stop
meas tran vmin8 min v(vref8) from=$&start8 to=$&stop
let supply = v(vdd)[0]
let ok = (ended ge stop * 0.999999) and (vmin16 gt 0) and (tapmean16 gt 0) and (vmin8 gt 0)
let ripple = 1000 * (vmax16 - vmin16)
let ripple8 = 1000 * (vmax8 - vmin8)
let offset = 1000 * (mean16 - tapmean16)
let tapdrop = 1000 * (supply - tapmean16)
if ok
  echo "vref_ripple_mv = $&ripple"
  echo "vref_ripple_8g_mv = $&ripple8"
  echo "vref_offset_mv = $&offset"
  echo "tap_data_drop_mv = $&tapdrop"
else
  echo "term: PRBS run ended at $&ended or a measure failed"
end

* parked levels: vref reaches vdd through the filter, and the switch passes the dac
alterparam phase = 2
reset
op
let parkdrop = 1000 * (v(vdd) - v(xfep.vref))
let selecterror = 1000 * (v(xfeq.vref) - v(xfeq.vdac))
let ok = (v(xfep.vref) gt 0) and (v(xfeq.vdac) gt 0)
if ok
  echo "vref_parked_drop_mv = $&parkdrop"
  echo "vref_select_error_mv = $&selecterror"
else
  echo "term: parked operating point failed"
end
.endc

.end
