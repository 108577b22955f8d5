v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {line termination: 2 x 25 ohm to vdd, tap at half swing} -380 -420 0 0 0.3 0.3 {}
T {reference: 50 ns low-pass of the tap, held by a transmission gate} -380 -390 0 0 0.3 0.3 {}
C {devices/iopin.sym} -560 -300 0 0 {name=p1 lab=pad}
C {devices/opin.sym} -500 -260 0 0 {name=p2 lab=tap}
C {devices/opin.sym} -500 -220 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} -560 -180 0 0 {name=p4 lab=hold}
C {devices/iopin.sym} -560 -140 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -560 -100 0 0 {name=p6 lab=vss}
C {asap7/res.sym} -300 -280 0 0 {name=R1 value=25}
T {half of the 50 ohm match} -280 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -300 -310 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -300 -250 0 0 {name=l2 lab=tap}
C {asap7/res.sym} -300 -180 0 0 {name=R2 value=25}
T {tap sits at vdd - 0.1 V in data} -280 -190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -300 -210 0 0 {name=l3 lab=tap}
C {devices/lab_pin.sym} -300 -150 0 0 {name=l4 lab=pad}
C {asap7/res.sym} -100 -280 0 0 {name=R3 value=50k}
T {with C1 gives 50 ns at tt, 2 mV ripple on PRBS7} -80 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -100 -310 0 0 {name=l5 lab=tap}
C {devices/lab_pin.sym} -100 -250 0 0 {name=l6 lab=filt}
C {asap7/pfet.sym} 100 -260 0 0 {name=N1 model=pmos_rvt l=20n nfin=1 m=1}
T {pass device near vdd, one fin for least leakage in hold} 130 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -290 0 1 {name=l7 lab=filt}
C {devices/lab_pin.sym} 80 -260 0 0 {name=l8 lab=hold}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l9 lab=vref}
C {devices/lab_pin.sym} 120 -260 0 1 {name=l10 lab=vdd}
C {asap7/nfet.sym} 100 -160 0 0 {name=N2 model=nmos_rvt l=20n nfin=1 m=1}
T {nmos half of the gate: about 0.1 V of drive at the data level, so the pmos does the switching} 130 -190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -190 0 1 {name=l11 lab=filt}
C {devices/lab_pin.sym} 80 -160 0 0 {name=l12 lab=holdb}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l13 lab=vref}
C {devices/lab_pin.sym} 120 -160 0 1 {name=l14 lab=vss}
C {asap7/cap.sym} 300 -240 0 0 {name=C1 value=1p}
T {to vdd, so vref follows the supply like the tap} 320 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 300 -210 0 0 {name=l16 lab=vref}
C {asap7/pfet.sym} 100 -40 0 0 {name=N3 model=pmos_rvt l=20n nfin=1 m=1}
T {hold inverter, minimum size} 130 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 80 -40 0 0 {name=l18 lab=hold}
C {devices/lab_pin.sym} 120 -10 0 1 {name=l19 lab=holdb}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l20 lab=vdd}
C {asap7/nfet.sym} 100 40 0 0 {name=N4 model=nmos_rvt l=20n nfin=1 m=1}
C {devices/lab_pin.sym} 120 10 0 1 {name=l21 lab=holdb}
C {devices/lab_pin.sym} 80 40 0 0 {name=l22 lab=hold}
C {devices/lab_pin.sym} 120 70 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 120 40 0 1 {name=l24 lab=vss}
