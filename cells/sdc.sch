v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nmos pair, tap against vref, resistor loads to vdd} -380 -460 0 0 0.3 0.3 {}
T {pd opens the tail gate from nbias and grounds it} -380 -430 0 0 0.3 0.3 {}
C {devices/ipin.sym} -560 -340 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -560 -300 0 0 {name=p2 lab=ref}
C {devices/opin.sym} -500 -260 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -500 -220 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -560 -180 0 0 {name=p5 lab=nbias}
C {devices/ipin.sym} -560 -140 0 0 {name=p6 lab=pd}
C {devices/iopin.sym} -560 -100 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -560 -60 0 0 {name=p8 lab=vss}
C {asap7/res.sym} -300 -340 0 0 {name=R1 value=240}
T {0.16 V drop at tt leaves 0.55 V common mode, gain 2.4 with the pair} -280 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -300 -370 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -300 -310 0 0 {name=l2 lab=outp}
C {asap7/res.sym} -300 -240 0 0 {name=R2 value=240}
T {matches R1} -280 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -300 -270 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -300 -210 0 0 {name=l4 lab=outn}
C {asap7/nfet.sym} 100 -320 0 0 {name=N1 model=nmos_rvt l=20n nfin=8 m=23}
T {rvt: its larger vgs keeps the pair saturated when parked at vdd, 184 fins give gain 2.1 at ss} 130 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -350 0 1 {name=l5 lab=outn}
C {devices/lab_pin.sym} 80 -320 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 120 -290 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 120 -320 0 1 {name=l8 lab=vss}
C {asap7/nfet.sym} 100 -220 0 0 {name=N2 model=nmos_rvt l=20n nfin=8 m=23}
T {matches N1} 130 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l9 lab=outp}
C {devices/lab_pin.sym} 80 -220 0 0 {name=l10 lab=ref}
C {devices/lab_pin.sym} 120 -190 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l12 lab=vss}
C {asap7/nfet.sym} 100 -120 0 0 {name=N3 model=nmos_slvt l=20n nfin=8 m=17}
T {136 fins at 10 uA per fin, 1.3 mA: more lowers the common mode and the parked gain} 130 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 80 -120 0 0 {name=l14 lab=gate}
C {devices/lab_pin.sym} 120 -90 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l16 lab=vss}
C {asap7/nfet.sym} 400 -320 0 0 {name=N4 model=nmos_slvt l=20n nfin=2 m=1}
T {pass for nbias, only charges the tail gate} 430 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l17 lab=nbias}
C {devices/lab_pin.sym} 380 -320 0 0 {name=l18 lab=pdb}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l19 lab=gate}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l20 lab=vss}
C {asap7/pfet.sym} 400 -220 0 0 {name=N5 model=pmos_slvt l=20n nfin=2 m=1}
T {completes the pass gate when the nmos has little overdrive at ss} 430 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l21 lab=nbias}
C {devices/lab_pin.sym} 380 -220 0 0 {name=l22 lab=pd}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l23 lab=gate}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l24 lab=vdd}
C {asap7/nfet.sym} 400 -120 0 0 {name=N6 model=nmos_rvt l=20n nfin=1 m=1}
T {holds the tail gate at vss in idle, one fin is enough for a gate node} 430 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l25 lab=gate}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l26 lab=pd}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l28 lab=vss}
C {asap7/pfet.sym} 400 -20 0 0 {name=N7 model=pmos_rvt l=20n nfin=1 m=1}
T {pd inverter, minimum size} 430 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 380 -20 0 0 {name=l30 lab=pd}
C {devices/lab_pin.sym} 420 10 0 1 {name=l31 lab=pdb}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l32 lab=vdd}
C {asap7/nfet.sym} 400 60 0 0 {name=N8 model=nmos_rvt l=20n nfin=1 m=1}
T {pd inverter, minimum size} 430 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 30 0 1 {name=l33 lab=pdb}
C {devices/lab_pin.sym} 380 60 0 0 {name=l34 lab=pd}
C {devices/lab_pin.sym} 420 90 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 420 60 0 1 {name=l36 lab=vss}
