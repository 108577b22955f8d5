* ctle2: two ctle stages in cascade

* default degeneration: zero at 2.4 GHz, about 7.5 dB per stage at 8 GHz (tt)
.subckt ctle2 inp inn outp outn nbias pd vdd vss rdeg1=4.8k cdeg1=14f rdeg2=4.8k cdeg2=14f

* first stage: 96 fins keep the load on the adder near 3.7 fF a side
x1 inp inn midp midn nbias pd vdd vss ctle rdeg={rdeg1} cdeg={cdeg1} fins=96

* second stage: the gate load of its 160 fins sets the first stage's peak near 10 GHz
x2 midp midn outp outn nbias pd vdd vss ctle rdeg={rdeg2} cdeg={cdeg2} fins=160

.ends ctle2
