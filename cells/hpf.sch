v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {series capacitor and shunt resistor to vcm on each side: differentiator of a neighbour path} -380 -420 0 0 0.3 0.3 {}
T {rshunt is set per instance from the gate load of the vga that follows} -380 -390 0 0 0.3 0.3 {}
C {devices/ipin.sym} -560 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -560 -260 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -560 -220 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -560 -180 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -560 -140 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} -560 -100 0 0 {name=p6 lab=vss}
C {asap7/cap.sym} -300 -260 0 0 {name=C1 value=4.30f}
T {4.30 fF: the lpf's total shunt capacitance, so both filters load the sdc alike} -280 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -300 -290 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} -300 -230 0 0 {name=l2 lab=outp}
C {asap7/cap.sym} 30 -260 0 0 {name=C2 value=4.30f}
T {matches C1} 50 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 30 -290 0 0 {name=l3 lab=inn}
C {devices/lab_pin.sym} 30 -230 0 0 {name=l4 lab=outn}
C {asap7/res.sym} -300 -110 0 0 {name=R1 value=rshunt}
T {rshunt times (4.30 fF plus the vga input) equals the lpf's r times c} -280 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -300 -140 0 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} -300 -80 0 0 {name=l6 lab=vcm}
C {asap7/res.sym} 30 -110 0 0 {name=R2 value=rshunt}
T {matches R1} 50 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 30 -140 0 0 {name=l7 lab=outn}
C {devices/lab_pin.sym} 30 -80 0 0 {name=l8 lab=vcm}
