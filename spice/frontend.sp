* frontend: termination, reference dac and sdc

.subckt frontend pad outp outn r5 r4 r3 r2 r1 r0 refsel nbias pd vdd vss
xterm pad tap vref vdac refsel vdd vss term
xdac r5 r4 r3 r2 r1 r0 vdac pd vdd vss vrefdac
xsdc tap vref outp outn nbias pd vdd vss sdc
.ends frontend
