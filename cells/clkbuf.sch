v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock buffer: nand gate, then a true and a complement chain that cross-couple} -600 -560 0 0 0.3 0.3 {}
T {en low holds gated high, so out parks low and outb high with nothing switching} -600 -530 0 0 0.3 0.3 {}
C {devices/ipin.sym} -560 -440 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -560 -400 0 0 {name=p2 lab=en}
C {devices/opin.sym} -560 -360 0 0 {name=p3 lab=out}
C {devices/opin.sym} -560 -320 0 0 {name=p4 lab=outb}
C {devices/iopin.sym} -560 -280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -560 -240 0 0 {name=p6 lab=vss}
T {enable gate} -380 -470 0 0 0.25 0.25 {}
C {asap7/pfet.sym} -360 -400 0 0 {name=N1 model=pmos_slvt l=20n nfin=2 m=1}
T {two fins: rise of gated matches the stack fall} -330 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -340 -430 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -380 -400 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} -340 -370 0 1 {name=l3 lab=gated}
C {devices/lab_pin.sym} -340 -400 0 1 {name=l4 lab=vdd}
C {asap7/pfet.sym} -360 -280 0 0 {name=N2 model=pmos_slvt l=20n nfin=2 m=1}
T {same as N1} -330 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -340 -310 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -380 -280 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} -340 -250 0 1 {name=l7 lab=gated}
C {devices/lab_pin.sym} -340 -280 0 1 {name=l8 lab=vdd}
C {asap7/nfet.sym} -360 -160 0 0 {name=N3 model=nmos_slvt l=20n nfin=3 m=1}
T {three fins: in on top, next to the output, for the least delay} -330 -190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -340 -190 0 1 {name=l9 lab=gated}
C {devices/lab_pin.sym} -380 -160 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} -340 -130 0 1 {name=l11 lab=stack}
C {devices/lab_pin.sym} -340 -160 0 1 {name=l12 lab=vss}
C {asap7/nfet.sym} -360 -40 0 0 {name=N4 model=nmos_slvt l=20n nfin=3 m=1}
T {same as N3} -330 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -340 -70 0 1 {name=l13 lab=stack}
C {devices/lab_pin.sym} -380 -40 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} -340 -10 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -340 -40 0 1 {name=l16 lab=vss}
T {split} 220 -470 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 240 -400 0 0 {name=N5 model=pmos_slvt l=20n nfin=3 m=1}
T {three fins: drives the six-fin predriver at fanout two} 270 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 -430 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l18 lab=gated}
C {devices/lab_pin.sym} 260 -370 0 1 {name=l19 lab=drive1}
C {devices/lab_pin.sym} 260 -400 0 1 {name=l20 lab=vdd}
C {asap7/nfet.sym} 240 -280 0 0 {name=N6 model=nmos_slvt l=20n nfin=3 m=1}
T {same as N5, equal edges} 270 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 -310 0 1 {name=l21 lab=drive1}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l22 lab=gated}
C {devices/lab_pin.sym} 260 -250 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 260 -280 0 1 {name=l24 lab=vss}
C {asap7/nfet.sym} 240 -160 0 0 {name=N7 model=nmos_slvt l=20n nfin=1 m=1}
T {one fin: with N8, the pass gate delay matches the N5 and N6 inverter} 270 -190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 -190 0 1 {name=l25 lab=gated}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 260 -130 0 1 {name=l27 lab=driveb1}
C {devices/lab_pin.sym} 260 -160 0 1 {name=l28 lab=vss}
C {asap7/pfet.sym} 240 -40 0 0 {name=N8 model=pmos_slvt l=20n nfin=2 m=1}
T {two fins: trims the complement chain delay to the true chain} 270 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 -70 0 1 {name=l29 lab=driveb1}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 260 -10 0 1 {name=l31 lab=gated}
C {devices/lab_pin.sym} 260 -40 0 1 {name=l32 lab=vdd}
T {predrivers, cross-coupled} 820 -470 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 840 -400 0 0 {name=N9 model=pmos_slvt l=20n nfin=6 m=1}
T {six fins: fanout of under three into the last stage at size 8} 870 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 -430 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l34 lab=drive1}
C {devices/lab_pin.sym} 860 -370 0 1 {name=l35 lab=drive2}
C {devices/lab_pin.sym} 860 -400 0 1 {name=l36 lab=vdd}
C {asap7/nfet.sym} 840 -280 0 0 {name=N10 model=nmos_slvt l=20n nfin=6 m=1}
T {same as N9} 870 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 -310 0 1 {name=l37 lab=drive2}
C {devices/lab_pin.sym} 820 -280 0 0 {name=l38 lab=drive1}
C {devices/lab_pin.sym} 860 -250 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 860 -280 0 1 {name=l40 lab=vss}
C {asap7/pfet.sym} 840 -160 0 0 {name=N11 model=pmos_slvt l=20n nfin=6 m=1}
T {same as N9, complement chain} 870 -190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 -190 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 820 -160 0 0 {name=l42 lab=driveb1}
C {devices/lab_pin.sym} 860 -130 0 1 {name=l43 lab=driveb2}
C {devices/lab_pin.sym} 860 -160 0 1 {name=l44 lab=vdd}
C {asap7/nfet.sym} 840 -40 0 0 {name=N12 model=nmos_slvt l=20n nfin=6 m=1}
T {same as N9} 870 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 -70 0 1 {name=l45 lab=driveb2}
C {devices/lab_pin.sym} 820 -40 0 0 {name=l46 lab=driveb1}
C {devices/lab_pin.sym} 860 -10 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 860 -40 0 1 {name=l48 lab=vss}
C {asap7/pfet.sym} 840 80 0 0 {name=N13 model=pmos_slvt l=20n nfin=1 m=1}
T {one fin: pulls the chains together without slowing them} 870 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 50 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 820 80 0 0 {name=l50 lab=drive2}
C {devices/lab_pin.sym} 860 110 0 1 {name=l51 lab=driveb2}
C {devices/lab_pin.sym} 860 80 0 1 {name=l52 lab=vdd}
C {asap7/nfet.sym} 840 200 0 0 {name=N14 model=nmos_slvt l=20n nfin=1 m=1}
T {same as N13} 870 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 170 0 1 {name=l53 lab=driveb2}
C {devices/lab_pin.sym} 820 200 0 0 {name=l54 lab=drive2}
C {devices/lab_pin.sym} 860 230 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 860 200 0 1 {name=l56 lab=vss}
C {asap7/pfet.sym} 840 320 0 0 {name=N15 model=pmos_slvt l=20n nfin=1 m=1}
T {same as N13} 870 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 290 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 820 320 0 0 {name=l58 lab=driveb2}
C {devices/lab_pin.sym} 860 350 0 1 {name=l59 lab=drive2}
C {devices/lab_pin.sym} 860 320 0 1 {name=l60 lab=vdd}
C {asap7/nfet.sym} 840 440 0 0 {name=N16 model=nmos_slvt l=20n nfin=1 m=1}
T {same as N13} 870 410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 410 0 1 {name=l61 lab=drive2}
C {devices/lab_pin.sym} 820 440 0 0 {name=l62 lab=driveb2}
C {devices/lab_pin.sym} 860 470 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 860 440 0 1 {name=l64 lab=vss}
T {output stage, scaled by size} 1420 -470 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 1440 -400 0 0 {name=N17 model=pmos_slvt l=20n nfin=2 m=\{size\}}
T {two fins per unit: size 8 drives 5 fF at 8 GHz, size 12 drives 10 fF} 1470 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 -430 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l66 lab=drive2}
C {devices/lab_pin.sym} 1460 -370 0 1 {name=l67 lab=out}
C {devices/lab_pin.sym} 1460 -400 0 1 {name=l68 lab=vdd}
C {asap7/nfet.sym} 1440 -280 0 0 {name=N18 model=nmos_slvt l=20n nfin=2 m=\{size\}}
T {same as N17} 1470 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 -310 0 1 {name=l69 lab=out}
C {devices/lab_pin.sym} 1420 -280 0 0 {name=l70 lab=drive2}
C {devices/lab_pin.sym} 1460 -250 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1460 -280 0 1 {name=l72 lab=vss}
C {asap7/pfet.sym} 1440 -160 0 0 {name=N19 model=pmos_slvt l=20n nfin=2 m=\{size\}}
T {same as N17} 1470 -190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 -190 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1420 -160 0 0 {name=l74 lab=driveb2}
C {devices/lab_pin.sym} 1460 -130 0 1 {name=l75 lab=outb}
C {devices/lab_pin.sym} 1460 -160 0 1 {name=l76 lab=vdd}
C {asap7/nfet.sym} 1440 -40 0 0 {name=N20 model=nmos_slvt l=20n nfin=2 m=\{size\}}
T {same as N17} 1470 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 -70 0 1 {name=l77 lab=outb}
C {devices/lab_pin.sym} 1420 -40 0 0 {name=l78 lab=driveb2}
C {devices/lab_pin.sym} 1460 -10 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1460 -40 0 1 {name=l80 lab=vss}
C {asap7/pfet.sym} 1440 80 0 0 {name=N21 model=pmos_slvt l=20n nfin=2 m=1}
T {two fins: aligns the out and outb crossings under unequal loads} 1470 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 50 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1420 80 0 0 {name=l82 lab=out}
C {devices/lab_pin.sym} 1460 110 0 1 {name=l83 lab=outb}
C {devices/lab_pin.sym} 1460 80 0 1 {name=l84 lab=vdd}
C {asap7/nfet.sym} 1440 200 0 0 {name=N22 model=nmos_slvt l=20n nfin=2 m=1}
T {same as N21} 1470 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l85 lab=outb}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l86 lab=out}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1460 200 0 1 {name=l88 lab=vss}
C {asap7/pfet.sym} 1440 320 0 0 {name=N23 model=pmos_slvt l=20n nfin=2 m=1}
T {same as N21} 1470 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 290 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l90 lab=outb}
C {devices/lab_pin.sym} 1460 350 0 1 {name=l91 lab=out}
C {devices/lab_pin.sym} 1460 320 0 1 {name=l92 lab=vdd}
C {asap7/nfet.sym} 1440 440 0 0 {name=N24 model=nmos_slvt l=20n nfin=2 m=1}
T {same as N21} 1470 410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 410 0 1 {name=l93 lab=out}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l94 lab=outb}
C {devices/lab_pin.sym} 1460 470 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1460 440 0 1 {name=l96 lab=vss}
