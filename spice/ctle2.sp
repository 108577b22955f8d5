* ctle2: two ctle stages in cascade

* degeneration chosen by scripts/tune_ctle.py against the channel, the low-pass and the adder
.subckt ctle2 inp inn outp outn nbias cal pd vdd vss rdeg1=2.5k cdeg1=45f rdeg2=1.2k cdeg2=30f

* first stage: low zero, 192 fins at 2.1 uA per fin
x1 inp inn midp midn nbias cal pd vdd vss ctle rdeg={rdeg1} cdeg={cdeg1} fins=192 load=500 tail=40

* second stage: high zero, 288 fins at 1.7 uA per fin into the slicer inputs
x2 midp midn outp outn nbias cal pd vdd vss ctle rdeg={rdeg2} cdeg={cdeg2} fins=288 load=400 tail=48

.ends ctle2
