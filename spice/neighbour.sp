* neighbour: the front end of lane 1 or lane 3, with the loads of its own canceller

.subckt neighbour pad outp outn iref pd vdd vss
xbias iref pd nbias pbias vcm vdd vss bias

* the high-pass removes the reference level, so vref tracks the tap and the dac code stays at 0
xfront pad outp outn vss vss vss vss vss vss vss nbias pd vdd vss frontend

* its own lpf and the high-pass of its other neighbour, besides lane 2's high-pass
xlpf outp outn lp ln vss lpf
xhpf outp outn hp hn vcm vss hpf
.ends neighbour
