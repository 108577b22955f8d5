* ctle2: two ctle stages in cascade

* degeneration chosen by scripts/tune_ctle.py against the channel, the low-pass and the adder
.subckt ctle2 inp inn outp outn nbias cal pd vdd vss rdeg1=1.5k cdeg1=70.7f rdeg2=700 cdeg2=56.8f

* first stage: low zero, 384 fins at about 1 uA per fin for gm/Id
x1 inp inn midp midn nbias cal pd vdd vss ctle rdeg={rdeg1} cdeg={cdeg1} fins=384 load=520 tail=40

* second stage: high zero, its output poles near 12 GHz at ss
x2 midp midn outp outn nbias cal pd vdd vss ctle rdeg={rdeg2} cdeg={cdeg2} fins=576 load=400 tail=48

.ends ctle2
