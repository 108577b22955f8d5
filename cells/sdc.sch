v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stacked rvt pair with split tails, a cross-coupled pair for linearity} -380 -560 0 0 0.3 0.3 {}
T {tails run at 2.5 uA per fin from an inner mirror of nbias} -380 -530 0 0 0.3 0.3 {}
C {devices/ipin.sym} -560 -340 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -560 -300 0 0 {name=p2 lab=ref}
C {devices/opin.sym} -500 -260 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -500 -220 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -560 -180 0 0 {name=p5 lab=nbias}
C {devices/ipin.sym} -560 -140 0 0 {name=p6 lab=pd}
C {devices/iopin.sym} -560 -100 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -560 -60 0 0 {name=p8 lab=vss}
C {asap7/res.sym} -300 -340 0 0 {name=R1 value=230}
T {both pairs draw 0.57 mA a side, the outputs sit 0.13 V below vdd at tt} -270 -370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -300 -370 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -300 -310 0 0 {name=l2 lab=outp}
C {asap7/res.sym} -300 -220 0 0 {name=R2 value=230}
T {matches R1} -270 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -300 -250 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -300 -190 0 0 {name=l4 lab=outn}
C {asap7/res.sym} -300 -100 0 0 {name=R3 value=210}
T {sets the gain near 0.9 with the pair's 1/gm} -270 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -300 -130 0 0 {name=l5 lab=sa}
C {devices/lab_pin.sym} -300 -70 0 0 {name=l6 lab=sb}
C {asap7/res.sym} -300 20 0 0 {name=R4 value=50}
T {widens the inner pair's peak to match the main pair's fall} -270 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -300 -10 0 0 {name=l7 lab=xa}
C {devices/lab_pin.sym} -300 50 0 0 {name=l8 lab=xb}
C {asap7/nfet.sym} 100 -340 0 0 {name=N1 model=nmos_rvt l=20n nfin=8 m=40}
T {stacked rvt: the large vgs keeps it out of triode with the tap at vdd + 50 mV,} 130 -390 0 0 0.2 0.2 {}
T {and the stack raises the output resistance so the parked gain holds} 130 -370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l9 lab=outn}
C {devices/lab_pin.sym} 80 -340 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 120 -310 0 1 {name=l11 lab=ma}
C {devices/lab_pin.sym} 120 -340 0 1 {name=l12 lab=vss}
C {asap7/nfet.sym} 100 -220 0 0 {name=N2 model=nmos_rvt l=20n nfin=8 m=40}
T {320 fins near weak inversion for gm} 130 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l13 lab=ma}
C {devices/lab_pin.sym} 80 -220 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 120 -190 0 1 {name=l15 lab=sa}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l16 lab=vss}
C {asap7/nfet.sym} 100 -100 0 0 {name=N3 model=nmos_rvt l=20n nfin=8 m=40}
T {matches N1} 130 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l17 lab=outp}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l18 lab=ref}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l19 lab=mb}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l20 lab=vss}
C {asap7/nfet.sym} 100 20 0 0 {name=N4 model=nmos_rvt l=20n nfin=8 m=40}
T {matches N2} 130 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -10 0 1 {name=l21 lab=mb}
C {devices/lab_pin.sym} 80 20 0 0 {name=l22 lab=ref}
C {devices/lab_pin.sym} 120 50 0 1 {name=l23 lab=sb}
C {devices/lab_pin.sym} 120 20 0 1 {name=l24 lab=vss}
C {asap7/nfet.sym} 500 -340 0 0 {name=N5 model=nmos_slvt l=20n nfin=4 m=46}
T {184 fins at 2.5 uA each, 0.46 mA: low density keeps the knee} 530 -390 0 0 0.2 0.2 {}
T {near 0.1 V when the tap is 150 mV below vref} 530 -370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l25 lab=sa}
C {devices/lab_pin.sym} 480 -340 0 0 {name=l26 lab=tail}
C {devices/lab_pin.sym} 520 -310 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 520 -340 0 1 {name=l28 lab=vss}
C {asap7/nfet.sym} 500 -220 0 0 {name=N6 model=nmos_slvt l=20n nfin=4 m=46}
T {matches N5} 530 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l29 lab=sb}
C {devices/lab_pin.sym} 480 -220 0 0 {name=l30 lab=tail}
C {devices/lab_pin.sym} 520 -190 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l32 lab=vss}
C {asap7/nfet.sym} 500 -100 0 0 {name=N7 model=nmos_rvt l=20n nfin=4 m=8}
T {inner pair drains are crossed: its gain peaks at zero input and} 530 -150 0 0 0.2 0.2 {}
T {is taken from the main pair's, which flattens the incremental gain} 530 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l33 lab=outp}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l34 lab=in}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l35 lab=xa}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l36 lab=vss}
C {asap7/nfet.sym} 500 20 0 0 {name=N8 model=nmos_rvt l=20n nfin=4 m=8}
T {matches N7} 530 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -10 0 1 {name=l37 lab=outn}
C {devices/lab_pin.sym} 480 20 0 0 {name=l38 lab=ref}
C {devices/lab_pin.sym} 520 50 0 1 {name=l39 lab=xb}
C {devices/lab_pin.sym} 520 20 0 1 {name=l40 lab=vss}
C {asap7/nfet.sym} 900 -340 0 0 {name=N9 model=nmos_slvt l=20n nfin=2 m=5}
T {25 uA, sized with N7 and R4 for the flattest gain over the corners} 930 -370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l41 lab=xa}
C {devices/lab_pin.sym} 880 -340 0 0 {name=l42 lab=tail}
C {devices/lab_pin.sym} 920 -310 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 920 -340 0 1 {name=l44 lab=vss}
C {asap7/nfet.sym} 900 -220 0 0 {name=N10 model=nmos_slvt l=20n nfin=2 m=5}
T {matches N9} 930 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l45 lab=xb}
C {devices/lab_pin.sym} 880 -220 0 0 {name=l46 lab=tail}
C {devices/lab_pin.sym} 920 -190 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l48 lab=vss}
C {asap7/nfet.sym} 900 -100 0 0 {name=N11 model=nmos_slvt l=20n nfin=2 m=2}
T {4 fins draw 40 uA from the gate at 10 uA per fin} 930 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l49 lab=mirror}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l50 lab=gate}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l52 lab=vss}
C {asap7/pfet.sym} 900 20 0 0 {name=N12 model=pmos_slvt l=20n nfin=2 m=2}
T {diode for the 40 uA} 930 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -10 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 880 20 0 0 {name=l54 lab=mirror}
C {devices/lab_pin.sym} 920 50 0 1 {name=l55 lab=mirror}
C {devices/lab_pin.sym} 920 20 0 1 {name=l56 lab=vdd}
C {asap7/pfet.sym} 1300 -340 0 0 {name=N13 model=pmos_slvt l=20n nfin=2 m=2}
T {matches N12} 1330 -370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1280 -340 0 0 {name=l58 lab=mirror}
C {devices/lab_pin.sym} 1320 -310 0 1 {name=l59 lab=tail}
C {devices/lab_pin.sym} 1320 -340 0 1 {name=l60 lab=vdd}
C {asap7/nfet.sym} 1300 -220 0 0 {name=N14 model=nmos_slvt l=20n nfin=4 m=4}
T {16 fins set 2.5 uA per fin for the tails} 1330 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l61 lab=tail}
C {devices/lab_pin.sym} 1280 -220 0 0 {name=l62 lab=tail}
C {devices/lab_pin.sym} 1320 -190 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1320 -220 0 1 {name=l64 lab=vss}
C {asap7/nfet.sym} 1300 -100 0 0 {name=N15 model=nmos_rvt l=20n nfin=1 m=1}
T {holds the tails off in idle} 1330 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l65 lab=tail}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l66 lab=pd}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l68 lab=vss}
C {asap7/nfet.sym} 1300 20 0 0 {name=N16 model=nmos_slvt l=20n nfin=2 m=1}
T {pass for nbias, only charges N11's gate} 1330 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -10 0 1 {name=l69 lab=nbias}
C {devices/lab_pin.sym} 1280 20 0 0 {name=l70 lab=pdb}
C {devices/lab_pin.sym} 1320 50 0 1 {name=l71 lab=gate}
C {devices/lab_pin.sym} 1320 20 0 1 {name=l72 lab=vss}
C {asap7/pfet.sym} 1300 140 0 0 {name=N17 model=pmos_slvt l=20n nfin=2 m=1}
T {completes the pass gate when the nmos has little overdrive at ss} 1330 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 110 0 1 {name=l73 lab=nbias}
C {devices/lab_pin.sym} 1280 140 0 0 {name=l74 lab=pd}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l75 lab=gate}
C {devices/lab_pin.sym} 1320 140 0 1 {name=l76 lab=vdd}
C {asap7/nfet.sym} 900 140 0 0 {name=N18 model=nmos_rvt l=20n nfin=1 m=1}
T {holds the gate at vss in idle} 930 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 110 0 1 {name=l77 lab=gate}
C {devices/lab_pin.sym} 880 140 0 0 {name=l78 lab=pd}
C {devices/lab_pin.sym} 920 170 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 920 140 0 1 {name=l80 lab=vss}
C {asap7/pfet.sym} 500 140 0 0 {name=N19 model=pmos_rvt l=20n nfin=1 m=1}
T {pd inverter, minimum size} 530 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 110 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 480 140 0 0 {name=l82 lab=pd}
C {devices/lab_pin.sym} 520 170 0 1 {name=l83 lab=pdb}
C {devices/lab_pin.sym} 520 140 0 1 {name=l84 lab=vdd}
C {asap7/nfet.sym} 100 140 0 0 {name=N20 model=nmos_rvt l=20n nfin=1 m=1}
T {pd inverter, minimum size} 130 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 110 0 1 {name=l85 lab=pdb}
C {devices/lab_pin.sym} 80 140 0 0 {name=l86 lab=pd}
C {devices/lab_pin.sym} 120 170 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 120 140 0 1 {name=l88 lab=vss}
