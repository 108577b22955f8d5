v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: low-voltage cascode mirrors of the 20 uA reference, and the vcm divider} -600 -560 0 0 0.3 0.3 {}
T {pd high cuts the reference at the iref pin, parks nbias low and pbias high, opens the divider} -600 -530 0 0 0.3 0.3 {}
C {devices/ipin.sym} -560 -440 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -560 -400 0 0 {name=p2 lab=pd}
C {devices/opin.sym} -560 -360 0 0 {name=p3 lab=nbias}
C {devices/opin.sym} -560 -320 0 0 {name=p4 lab=pbias}
C {devices/opin.sym} -560 -280 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} -560 -240 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -560 -200 0 0 {name=p7 lab=vss}
T {power-down control} -380 -470 0 0 0.25 0.25 {}
C {asap7/pfet.sym} -360 -400 0 0 {name=N1 model=pmos_lvt l=20n nfin=1 m=1}
T {one fin: static inverter, lvt for low leakage} -330 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -340 -430 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -380 -400 0 0 {name=l2 lab=pd}
C {devices/lab_pin.sym} -340 -370 0 1 {name=l3 lab=active}
C {devices/lab_pin.sym} -340 -400 0 1 {name=l4 lab=vdd}
C {asap7/nfet.sym} -360 -280 0 0 {name=N2 model=nmos_lvt l=20n nfin=1 m=1}
T {same as N1} -330 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -340 -310 0 1 {name=l5 lab=active}
C {devices/lab_pin.sym} -380 -280 0 0 {name=l6 lab=pd}
C {devices/lab_pin.sym} -340 -250 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -340 -280 0 1 {name=l8 lab=vss}
C {asap7/pfet.sym} -360 -160 0 0 {name=N3 model=pmos_slvt l=20n nfin=2 m=1}
T {two fins: 20 uA with under 0.1 V across} -330 -190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -340 -190 0 1 {name=l9 lab=iref}
C {devices/lab_pin.sym} -380 -160 0 0 {name=l10 lab=pd}
C {devices/lab_pin.sym} -340 -130 0 1 {name=l11 lab=ncascode}
C {devices/lab_pin.sym} -340 -160 0 1 {name=l12 lab=vdd}
C {asap7/pfet.sym} -360 -40 0 0 {name=N4 model=pmos_slvt l=20n nfin=1 m=1}
T {one fin: ties iref to vdd in pd, so the source delivers nothing} -330 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -340 -70 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -380 -40 0 0 {name=l14 lab=active}
C {devices/lab_pin.sym} -340 -10 0 1 {name=l15 lab=iref}
C {devices/lab_pin.sym} -340 -40 0 1 {name=l16 lab=vdd}
C {asap7/nfet.sym} -360 80 0 0 {name=N5 model=nmos_slvt l=20n nfin=4 m=1}
T {four fins: keeps nbias within a few mV of vss at 100 C} -330 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -340 50 0 1 {name=l17 lab=nbias}
C {devices/lab_pin.sym} -380 80 0 0 {name=l18 lab=pd}
C {devices/lab_pin.sym} -340 110 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} -340 80 0 1 {name=l20 lab=vss}
C {asap7/pfet.sym} -360 200 0 0 {name=N6 model=pmos_slvt l=20n nfin=1 m=1}
T {one fin: holds pbias at vdd in pd} -330 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -340 170 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -380 200 0 0 {name=l22 lab=active}
C {devices/lab_pin.sym} -340 230 0 1 {name=l23 lab=pbias}
C {devices/lab_pin.sym} -340 200 0 1 {name=l24 lab=vdd}
T {nmos reference at 0.15 V drain} 220 -470 0 0 0.25 0.25 {}
C {asap7/res.sym} 240 -400 0 0 {name=R1 value=7k}
T {20 uA across 7 kohm puts the N8 drain near 0.15 V} 260 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 240 -430 0 0 {name=l25 lab=ncascode}
C {devices/lab_pin.sym} 240 -370 0 0 {name=l26 lab=nbias}
C {asap7/nfet.sym} 240 -280 0 0 {name=N7 model=nmos_slvt l=20n nfin=2 m=1}
T {two fins: cascode at the density of N8} 270 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 -310 0 1 {name=l27 lab=nbias}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l28 lab=ncascode}
C {devices/lab_pin.sym} 260 -250 0 1 {name=l29 lab=nmid}
C {devices/lab_pin.sym} 260 -280 0 1 {name=l30 lab=vss}
C {asap7/nfet.sym} 240 -160 0 0 {name=N8 model=nmos_slvt l=20n nfin=2 m=1}
T {two fins: 10 uA per fin from the 20 uA reference} 270 -190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 -190 0 1 {name=l31 lab=nmid}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l32 lab=nbias}
C {devices/lab_pin.sym} 260 -130 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 260 -160 0 1 {name=l34 lab=vss}
C {asap7/cap.sym} 240 -40 0 0 {name=C1 value=200f}
T {quiets nbias and still settles in 20 ns at ss} 260 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 240 -70 0 0 {name=l35 lab=nbias}
C {devices/lab_pin.sym} 240 -10 0 0 {name=l36 lab=vss}
T {pmos reference at 0.15 V drain} 820 -470 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 840 -400 0 0 {name=N9 model=pmos_slvt l=20n nfin=2 m=2}
T {four fins: 10 uA per fin, 40 uA so that pbias slews fast} 870 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 -430 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l38 lab=pbias}
C {devices/lab_pin.sym} 860 -370 0 1 {name=l39 lab=pmid}
C {devices/lab_pin.sym} 860 -400 0 1 {name=l40 lab=vdd}
C {asap7/pfet.sym} 840 -280 0 0 {name=N10 model=pmos_slvt l=20n nfin=3 m=2}
T {six fins: at this density its gate lets N9 sit near 0.15 V} 870 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 -310 0 1 {name=l41 lab=pmid}
C {devices/lab_pin.sym} 820 -280 0 0 {name=l42 lab=pcascode}
C {devices/lab_pin.sym} 860 -250 0 1 {name=l43 lab=pbias}
C {devices/lab_pin.sym} 860 -280 0 1 {name=l44 lab=vdd}
C {asap7/nfet.sym} 840 -160 0 0 {name=N11 model=nmos_slvt l=20n nfin=4 m=2}
T {eight fins: low density keeps it saturated at ss, where pbias is 0.2 V} 870 -190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 -190 0 1 {name=l45 lab=pbias}
C {devices/lab_pin.sym} 820 -160 0 0 {name=l46 lab=ncascode}
C {devices/lab_pin.sym} 860 -130 0 1 {name=l47 lab=sink}
C {devices/lab_pin.sym} 860 -160 0 1 {name=l48 lab=vss}
C {asap7/nfet.sym} 840 -40 0 0 {name=N12 model=nmos_slvt l=20n nfin=2 m=2}
T {four fins: 40 uA mirrored at the drain voltage of N8} 870 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 -70 0 1 {name=l49 lab=sink}
C {devices/lab_pin.sym} 820 -40 0 0 {name=l50 lab=nbias}
C {devices/lab_pin.sym} 860 -10 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 860 -40 0 1 {name=l52 lab=vss}
C {asap7/cap.sym} 840 80 0 0 {name=C2 value=200f}
T {to vdd, so pbias follows the supply like the sources} 860 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 840 50 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 840 110 0 0 {name=l54 lab=pbias}
T {pmos cascode gate} 1420 -470 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 1440 -400 0 0 {name=N13 model=pmos_rvt l=20n nfin=1 m=1}
T {rvt diode: its vsg tracks the slvt one plus a fixed 0.12 V at every corner} 1470 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 -430 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l56 lab=pcascode}
C {devices/lab_pin.sym} 1460 -370 0 1 {name=l57 lab=pcascode}
C {devices/lab_pin.sym} 1460 -400 0 1 {name=l58 lab=vdd}
C {asap7/nfet.sym} 1440 -280 0 0 {name=N14 model=nmos_slvt l=20n nfin=1 m=1}
T {one fin: 10 uA, enough for a cascode gate} 1470 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 -310 0 1 {name=l59 lab=pcascode}
C {devices/lab_pin.sym} 1420 -280 0 0 {name=l60 lab=nbias}
C {devices/lab_pin.sym} 1460 -250 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1460 -280 0 1 {name=l62 lab=vss}
T {vcm divider, 5/7 of vdd} 1420 -170 0 0 0.25 0.25 {}
C {asap7/res.sym} 1440 -100 0 0 {name=R2 value=2.8k}
T {2 kohm at vcm for 70 uA} 1460 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1440 -130 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1440 -70 0 0 {name=l64 lab=vcm}
C {asap7/res.sym} 1440 20 0 0 {name=R3 value=6.7k}
T {7 kohm less the switch} 1460 10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1440 -10 0 0 {name=l65 lab=vcm}
C {devices/lab_pin.sym} 1440 50 0 0 {name=l66 lab=divider}
C {asap7/nfet.sym} 1440 140 0 0 {name=N15 model=nmos_slvt l=20n nfin=8 m=2}
T {sixteen fins: about 300 ohm on, under 1% of the divider} 1470 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 110 0 1 {name=l67 lab=divider}
C {devices/lab_pin.sym} 1420 140 0 0 {name=l68 lab=active}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1460 140 0 1 {name=l70 lab=vss}
C {asap7/cap.sym} 1440 260 0 0 {name=C3 value=1p}
T {holds vcm against the hpf common-mode current above 80 MHz} 1460 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1440 230 0 0 {name=l71 lab=vcm}
C {devices/lab_pin.sym} 1440 290 0 0 {name=l72 lab=vss}
