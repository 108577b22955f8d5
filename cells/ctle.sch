v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {degenerated nmos pair with split tails and resistor loads} -380 -520 0 0 0.3 0.3 {}
T {rdeg, cdeg and fins are symbol parameters, set on each instance} -380 -490 0 0 0.3 0.3 {}
C {devices/ipin.sym} -760 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -760 -260 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -700 -220 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -700 -180 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -760 -140 0 0 {name=p5 lab=nbias}
C {devices/ipin.sym} -760 -100 0 0 {name=p6 lab=pd}
C {devices/ipin.sym} -760 -80 0 0 {name=p9 lab=cal}
C {devices/iopin.sym} -760 -60 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -760 -20 0 0 {name=p8 lab=vss}
C {asap7/res.sym} -300 -360 0 0 {name=R1 value=1.8k}
T {120 uA drops 0.22 V, output common mode 0.49 V} -280 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -300 -390 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -300 -330 0 0 {name=l2 lab=outn}
C {asap7/res.sym} 500 -360 0 0 {name=R2 value=1.8k}
T {matches R1} 520 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 -390 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 500 -330 0 0 {name=l4 lab=outp}
C {asap7/nfet.sym} -320 -200 0 0 {name=N1 model=nmos_lvt l=20n nfin=4 m=\{fins/4\}}
T {fins, a multiple of 4: at 160 each fin carries 0.75 uA in weak inversion} -280 -290 0 0 0.2 0.2 {}
T {and the gate load sets the peak of the stage in front} -280 -270 0 0 0.2 0.2 {}
T {lvt keeps 0.25 V across the pair for large swings} -280 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -300 -230 0 1 {name=l5 lab=outn}
C {devices/lab_pin.sym} -340 -200 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} -300 -170 0 1 {name=l7 lab=srcp}
C {devices/lab_pin.sym} -300 -200 0 1 {name=l8 lab=vss}
C {asap7/nfet.sym} 480 -200 0 0 {name=N2 model=nmos_lvt l=20n nfin=4 m=\{fins/4\}}
T {matches N1} 520 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 -230 0 1 {name=l9 lab=outp}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 500 -170 0 1 {name=l11 lab=srcn}
C {devices/lab_pin.sym} 500 -200 0 1 {name=l12 lab=vss}
C {asap7/res.sym} 1000 -200 0 0 {name=R3 value=rdeg}
T {rdeg: low-frequency gain near 2 x 1.8k / rdeg} 1020 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l13 lab=srcp}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l14 lab=srcn}
C {asap7/cap.sym} 1500 -200 0 0 {name=C1 value=cdeg}
T {cdeg: zero at 1 / (2 pi rdeg cdeg), 2.4 GHz} 1520 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 -230 0 0 {name=l15 lab=srcp}
C {devices/lab_pin.sym} 1500 -170 0 0 {name=l16 lab=capn}
C {asap7/nfet.sym} 1780 -200 0 0 {name=N6 model=nmos_slvt l=20n nfin=4 m=32}
T {128 fins: about 100 ohm beside rdeg, so the zero barely moves with the switch on} 1820 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 -230 0 1 {name=l29 lab=capn}
C {devices/lab_pin.sym} 1760 -200 0 0 {name=l30 lab=calb}
C {devices/lab_pin.sym} 1800 -170 0 1 {name=l31 lab=srcn}
C {devices/lab_pin.sym} 1800 -200 0 1 {name=l32 lab=vss}
C {asap7/res.sym} 2200 -200 0 0 {name=R4 value=200k}
T {keeps capn defined at dc with cal high; beside rdeg it lowers the flat gain by about 1%} 2220 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 -230 0 0 {name=l90 lab=capn}
C {devices/lab_pin.sym} 2200 -170 0 0 {name=l91 lab=srcn}
C {asap7/pfet.sym} 1780 100 0 0 {name=N7 model=pmos_rvt l=20n nfin=2 m=1}
T {cal inverter: a static gate, two fins each side} 1820 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 70 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1760 100 0 0 {name=l34 lab=cal}
C {devices/lab_pin.sym} 1800 130 0 1 {name=l35 lab=calb}
C {devices/lab_pin.sym} 1800 100 0 1 {name=l36 lab=vdd}
C {asap7/nfet.sym} 1780 220 0 0 {name=N8 model=nmos_rvt l=20n nfin=2 m=1}
T {matches N7} 1820 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 190 0 1 {name=l37 lab=calb}
C {devices/lab_pin.sym} 1760 220 0 0 {name=l38 lab=cal}
C {devices/lab_pin.sym} 1800 250 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1800 220 0 1 {name=l40 lab=vss}
C {asap7/nfet.sym} -320 0 0 0 {name=N3 model=nmos_slvt l=20n nfin=4 m=3}
T {12 fins: 120 uA from nbias at 10 uA per fin} -280 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -300 -30 0 1 {name=l17 lab=srcp}
C {devices/lab_pin.sym} -340 0 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} -300 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} -300 0 0 1 {name=l20 lab=vss}
C {asap7/nfet.sym} 480 0 0 0 {name=N4 model=nmos_slvt l=20n nfin=4 m=3}
T {matches N3} 520 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l21 lab=srcn}
C {devices/lab_pin.sym} 460 0 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 500 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 500 0 0 1 {name=l24 lab=vss}
C {asap7/nfet.sym} 980 0 0 0 {name=N5 model=nmos_rvt l=20n nfin=1 m=1}
T {one rvt fin pulls nbias low in idle, little leakage} 1020 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l25 lab=nbias}
C {devices/lab_pin.sym} 960 0 0 0 {name=l26 lab=pd}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l28 lab=vss}
