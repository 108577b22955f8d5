* frontend: termination and reference, then the sdc

.subckt frontend pad outp outn hold nbias pd vdd vss
xterm pad tap vref hold vdd vss term
xsdc tap vref outp outn nbias pd vdd vss sdc
.ends frontend
