* ctle2: two ctle stages in cascade

* degeneration chosen with the lane model against the channel and the canceller:
* 2.4k and 17f (zero near 3.9 GHz) open the modelled eye from 28 to 128 mV at tt,
* because the canceller's high-pass paths already lift the victim's high frequencies
.subckt ctle2 inp inn outp outn nbias cal pd vdd vss rdeg1=2.4k cdeg1=17f rdeg2=2.4k cdeg2=17f

* first stage: 96 fins keep the load on the adder near 3.7 fF a side
x1 inp inn midp midn nbias cal pd vdd vss ctle rdeg={rdeg1} cdeg={cdeg1} fins=96

* second stage: the gate load of its 160 fins sets the first stage's peak near 10 GHz
x2 midp midn outp outn nbias cal pd vdd vss ctle rdeg={rdeg2} cdeg={cdeg2} fins=160

.ends ctle2
