* demux, two 1:2 levels per slicer phase and a retiming rank

.subckt demux s0 s180 ck4 ck4b ck2 ck2b d0 d1 d2 d3 d4 d5 d6 d7 vdd vss

* first level, 4 GHz
* Let t0 be the instant at which s0 takes d0 of a word. ck4 must rise at
* t0 + 97 ps + n x 250 ps. Both slicer outputs are sampled by the same edges,
* so each edge sits in the 62.5 ps overlap of s0 and s180 (s180 changes at
* t0 + 62.5 ps), shifted by half the flip-flop setup for equal slack.
xfirst0a s0 ck4 s0a vdd vss dff
xfirst0b s0 ck4b s0b vdd vss dff
xfirst1a s180 ck4 s180a vdd vss dff
xfirst1b s180 ck4b s180b vdd vss dff

* second level, 2 GHz
* ck2 must rise at t0 + 312.5 ps + n x 500 ps, in the middle of the overlap of
* the ck4 and ck4b streams. It takes bits 0 to 3 and ck2b takes bits 4 to 7.
xsecond0 s0a ck2 early0 vdd vss dff
xsecond1 s180a ck2 early1 vdd vss dff
xsecond2 s0b ck2 early2 vdd vss dff
xsecond3 s180b ck2 early3 vdd vss dff
xsecond4 s0a ck2b d4 vdd vss dff
xsecond5 s180a ck2b d5 vdd vss dff
xsecond6 s0b ck2b d6 vdd vss dff
xsecond7 s180b ck2b d7 vdd vss dff

* retiming onto ck2b
* d0 to d7 change together one clock-to-q after ck2 falls (t0 + 562.5 ps), half
* a period ahead of the ck2 rise at t0 + 812.5 ps that takes them into the
* logic. That is 13 UI after d0 arrived on s0, and 13 - k UI after dk arrived.
xretime0 early0 ck2b d0 vdd vss dff
xretime1 early1 ck2b d1 vdd vss dff
xretime2 early2 ck2b d2 vdd vss dff
xretime3 early3 ck2b d3 vdd vss dff

.ends demux
