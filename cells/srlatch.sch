v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand set-reset latch: s and r are active low and both high while the strongarm precharges} -1000 -600 0 0 0.3 0.3 {}
T {s low sets q, r low clears it} -1000 -570 0 0 0.3 0.3 {}
C {devices/ipin.sym} -1000 -300 0 0 {name=p1 lab=s}
C {devices/ipin.sym} -1000 -260 0 0 {name=p2 lab=r}
C {devices/opin.sym} -1000 -220 0 0 {name=p3 lab=q}
C {devices/opin.sym} -1000 -180 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -1000 -140 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -1000 -100 0 0 {name=p6 lab=vss}
T {nand on s} -540 -390 0 0 0.25 0.25 {}
C {asap7/pfet.sym} -500 -300 0 0 {name=N1 model=pmos_slvt l=20n nfin=2 m=1}
T {2 fins: q rises in one gate delay} -470 -330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -480 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -520 -300 0 0 {name=l2 lab=s}
C {devices/lab_pin.sym} -480 -270 0 1 {name=l3 lab=q}
C {devices/lab_pin.sym} -480 -300 0 1 {name=l4 lab=vdd}
C {asap7/pfet.sym} -500 -180 0 0 {name=N2 model=pmos_slvt l=20n nfin=2 m=1}
T {same as N1} -470 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -480 -210 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -520 -180 0 0 {name=l6 lab=qb}
C {devices/lab_pin.sym} -480 -150 0 1 {name=l7 lab=q}
C {devices/lab_pin.sym} -480 -180 0 1 {name=l8 lab=vdd}
C {asap7/nfet.sym} -500 -60 0 0 {name=N3 model=nmos_slvt l=20n nfin=4 m=1}
T {4 fins in series: q falls into two flip-flop inputs} -470 -90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -480 -90 0 1 {name=l9 lab=q}
C {devices/lab_pin.sym} -520 -60 0 0 {name=l10 lab=s}
C {devices/lab_pin.sym} -480 -30 0 1 {name=l11 lab=stackq}
C {devices/lab_pin.sym} -480 -60 0 1 {name=l12 lab=vss}
C {asap7/nfet.sym} -500 60 0 0 {name=N4 model=nmos_slvt l=20n nfin=4 m=1}
T {same as N3} -470 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -480 30 0 1 {name=l13 lab=stackq}
C {devices/lab_pin.sym} -520 60 0 0 {name=l14 lab=qb}
C {devices/lab_pin.sym} -480 90 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -480 60 0 1 {name=l16 lab=vss}
T {nand on r} -40 -390 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 0 -300 0 0 {name=N5 model=pmos_slvt l=20n nfin=2 m=1}
T {matches N1} 30 -330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l18 lab=r}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l19 lab=qb}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l20 lab=vdd}
C {asap7/pfet.sym} 0 -180 0 0 {name=N6 model=pmos_slvt l=20n nfin=2 m=1}
T {matches N2} 30 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l22 lab=q}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l23 lab=qb}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l24 lab=vdd}
C {asap7/nfet.sym} 0 -60 0 0 {name=N7 model=nmos_slvt l=20n nfin=4 m=1}
T {matches N3} 30 -90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l25 lab=qb}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l26 lab=r}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l27 lab=stackqb}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l28 lab=vss}
C {asap7/nfet.sym} 0 60 0 0 {name=N8 model=nmos_slvt l=20n nfin=4 m=1}
T {matches N4} 30 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 30 0 1 {name=l29 lab=stackqb}
C {devices/lab_pin.sym} -20 60 0 0 {name=l30 lab=q}
C {devices/lab_pin.sym} 20 90 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 60 0 1 {name=l32 lab=vss}
