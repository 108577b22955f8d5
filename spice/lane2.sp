* lane2: the lane under design, from its pad to the demux outputs

.subckt lane2 pad n1p n1n n3p n3n ck8a ck8b ck4 ck2 iref pd en refsel cal
+ r5 r4 r3 r2 r1 r0 a2 a1 a0 b2 b1 b0 ta6 ta5 ta4 ta3 ta2 ta1 ta0 tb6 tb5 tb4 tb3 tb2 tb1 tb0
+ d0 d1 d2 d3 d4 d5 d6 d7 vdd vss

xbias iref pd nbias pbias vcm vdd vss bias

xrx pad n1p n1n n3p n3n refsel r5 r4 r3 r2 r1 r0 cal a2 a1 a0 b2 b1 b0
+ sp sn ap an cp cn nbias pbias vcm pd vdd vss receiver

xclocks ck8a ck8b ck4 ck2 en c0 c180 k4 k4b k2 k2b vdd vss clocks

* slicers and demux
xslice0 cp cn c0 ta6 ta5 ta4 ta3 ta2 ta1 ta0 q0 q0b vdd vss slicer
xslice180 cp cn c180 tb6 tb5 tb4 tb3 tb2 tb1 tb0 q180 q180b vdd vss slicer
xdemux q0 q180 k4 k4b k2 k2b d0 d1 d2 d3 d4 d5 d6 d7 vdd vss demux

.ends lane2
