v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {3-bit transconductor into the adder's summing nodes, weights 1, 2 and 4 times unit} -380 -420 0 0 0.3 0.3 {}
T {each weight has a straight half on nbias and a half steered to a straight or a crossed pair,} -380 -390 0 0 0.3 0.3 {}
T {so an off bit keeps its current and adds no gain; the dead crossed pair balances drain overlap} -380 -360 0 0 0.3 0.3 {}
C {devices/ipin.sym} -560 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -560 -260 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -560 -220 0 0 {name=p3 lab=iop}
C {devices/opin.sym} -560 -180 0 0 {name=p4 lab=ion}
C {devices/ipin.sym} -560 -140 0 0 {name=p5 lab=code2}
C {devices/ipin.sym} -560 -100 0 0 {name=p6 lab=code1}
C {devices/ipin.sym} -560 -60 0 0 {name=p7 lab=code0}
C {devices/ipin.sym} -560 -20 0 0 {name=p8 lab=nbias}
C {devices/ipin.sym} -560 20 0 0 {name=p9 lab=pd}
C {devices/iopin.sym} -560 60 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -560 100 0 0 {name=p11 lab=vss}
C {asap7/nfet.sym} -300 -260 0 0 {name=N1 model=nmos_slvt l=20n nfin=1 m=\{7*unit\}}
T {one fin per weight step and unit, 11 uA each} -270 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 -290 0 1 {name=l1 lab=ta}
C {devices/lab_pin.sym} -320 -260 0 0 {name=l2 lab=nbias}
C {devices/lab_pin.sym} -280 -230 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} -280 -260 0 1 {name=l4 lab=vss}
C {asap7/nfet.sym} 30 -260 0 0 {name=N2 model=nmos_slvt l=20n nfin=1 m=\{7*unit\}}
T {one fin per 5.5 uA: weak inversion, gm/id near 13, light load on the hpf} 60 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 50 -290 0 1 {name=l5 lab=iop}
C {devices/lab_pin.sym} 10 -260 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 50 -230 0 1 {name=l7 lab=ta}
C {devices/lab_pin.sym} 50 -260 0 1 {name=l8 lab=vss}
C {asap7/nfet.sym} 360 -260 0 0 {name=N3 model=nmos_slvt l=20n nfin=1 m=\{7*unit\}}
T {matches the other a device} 390 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -290 0 1 {name=l9 lab=ion}
C {devices/lab_pin.sym} 340 -260 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 380 -230 0 1 {name=l11 lab=ta}
C {devices/lab_pin.sym} 380 -260 0 1 {name=l12 lab=vss}
C {asap7/nfet.sym} 690 -260 0 0 {name=N4 model=nmos_slvt l=20n nfin=1 m=\{7*unit\}}
T {gate at vss: dead tail} 720 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 710 -290 0 1 {name=l13 lab=td}
C {devices/lab_pin.sym} 670 -260 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 710 -230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 710 -260 0 1 {name=l16 lab=vss}
C {asap7/nfet.sym} -300 -110 0 0 {name=N5 model=nmos_slvt l=20n nfin=1 m=\{7*unit\}}
T {crossed and unbiased: its drain overlap cancels that of the extra straight pair} -270 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 -140 0 1 {name=l17 lab=ion}
C {devices/lab_pin.sym} -320 -110 0 0 {name=l18 lab=inp}
C {devices/lab_pin.sym} -280 -80 0 1 {name=l19 lab=td}
C {devices/lab_pin.sym} -280 -110 0 1 {name=l20 lab=vss}
C {asap7/nfet.sym} 30 -110 0 0 {name=N6 model=nmos_slvt l=20n nfin=1 m=\{7*unit\}}
T {matches the other d device} 60 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 50 -140 0 1 {name=l21 lab=iop}
C {devices/lab_pin.sym} 10 -110 0 0 {name=l22 lab=inn}
C {devices/lab_pin.sym} 50 -80 0 1 {name=l23 lab=td}
C {devices/lab_pin.sym} 50 -110 0 1 {name=l24 lab=vss}
C {asap7/pfet.sym} 360 -110 0 0 {name=N7 model=pmos_lvt l=20n nfin=1 m=1}
T {bit 0 inverter, one fin: it drives two gates at dc} 390 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -140 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 340 -110 0 0 {name=l26 lab=code0}
C {devices/lab_pin.sym} 380 -80 0 1 {name=l27 lab=cb0}
C {devices/lab_pin.sym} 380 -110 0 1 {name=l28 lab=vdd}
C {asap7/nfet.sym} 690 -110 0 0 {name=N8 model=nmos_lvt l=20n nfin=1 m=1}
T {one fin, static load} 720 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 710 -140 0 1 {name=l29 lab=cb0}
C {devices/lab_pin.sym} 670 -110 0 0 {name=l30 lab=code0}
C {devices/lab_pin.sym} 710 -80 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 710 -110 0 1 {name=l32 lab=vss}
C {asap7/nfet.sym} -300 40 0 0 {name=N9 model=nmos_slvt l=20n nfin=1 m=1}
T {passes nbias to the straight tail of bit 0; carries no dc} -270 10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 10 0 1 {name=l33 lab=nbias}
C {devices/lab_pin.sym} -320 40 0 0 {name=l34 lab=code0}
C {devices/lab_pin.sym} -280 70 0 1 {name=l35 lab=gs0}
C {devices/lab_pin.sym} -280 40 0 1 {name=l36 lab=vss}
C {asap7/nfet.sym} 30 40 0 0 {name=N10 model=nmos_slvt l=20n nfin=1 m=1}
T {holds that tail off, one fin} 60 10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 50 10 0 1 {name=l37 lab=gs0}
C {devices/lab_pin.sym} 10 40 0 0 {name=l38 lab=cb0}
C {devices/lab_pin.sym} 50 70 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 50 40 0 1 {name=l40 lab=vss}
C {asap7/nfet.sym} 360 40 0 0 {name=N11 model=nmos_slvt l=20n nfin=1 m=1}
T {passes nbias to the crossed tail of bit 0} 390 10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 10 0 1 {name=l41 lab=nbias}
C {devices/lab_pin.sym} 340 40 0 0 {name=l42 lab=cb0}
C {devices/lab_pin.sym} 380 70 0 1 {name=l43 lab=gx0}
C {devices/lab_pin.sym} 380 40 0 1 {name=l44 lab=vss}
C {asap7/nfet.sym} 690 40 0 0 {name=N12 model=nmos_slvt l=20n nfin=1 m=1}
T {holds the crossed tail off} 720 10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 710 10 0 1 {name=l45 lab=gx0}
C {devices/lab_pin.sym} 670 40 0 0 {name=l46 lab=code0}
C {devices/lab_pin.sym} 710 70 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 710 40 0 1 {name=l48 lab=vss}
C {asap7/nfet.sym} -300 190 0 0 {name=N13 model=nmos_slvt l=20n nfin=1 m=\{unit\}}
T {10 uA a unit: weight 1} -270 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 160 0 1 {name=l49 lab=ts0}
C {devices/lab_pin.sym} -320 190 0 0 {name=l50 lab=gs0}
C {devices/lab_pin.sym} -280 220 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} -280 190 0 1 {name=l52 lab=vss}
C {asap7/nfet.sym} 30 190 0 0 {name=N14 model=nmos_slvt l=20n nfin=1 m=\{unit\}}
T {same density as the a half, so an off bit cancels} 60 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 50 160 0 1 {name=l53 lab=iop}
C {devices/lab_pin.sym} 10 190 0 0 {name=l54 lab=inp}
C {devices/lab_pin.sym} 50 220 0 1 {name=l55 lab=ts0}
C {devices/lab_pin.sym} 50 190 0 1 {name=l56 lab=vss}
C {asap7/nfet.sym} 360 190 0 0 {name=N15 model=nmos_slvt l=20n nfin=1 m=\{unit\}}
T {matches its partner} 390 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 160 0 1 {name=l57 lab=ion}
C {devices/lab_pin.sym} 340 190 0 0 {name=l58 lab=inn}
C {devices/lab_pin.sym} 380 220 0 1 {name=l59 lab=ts0}
C {devices/lab_pin.sym} 380 190 0 1 {name=l60 lab=vss}
C {asap7/nfet.sym} 690 190 0 0 {name=N16 model=nmos_slvt l=20n nfin=1 m=\{unit\}}
T {same current as the straight tail} 720 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 710 160 0 1 {name=l61 lab=tx0}
C {devices/lab_pin.sym} 670 190 0 0 {name=l62 lab=gx0}
C {devices/lab_pin.sym} 710 220 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 710 190 0 1 {name=l64 lab=vss}
C {asap7/nfet.sym} -300 340 0 0 {name=N17 model=nmos_slvt l=20n nfin=1 m=\{unit\}}
T {crossed copy: cancels the a half when the bit is off} -270 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 310 0 1 {name=l65 lab=ion}
C {devices/lab_pin.sym} -320 340 0 0 {name=l66 lab=inp}
C {devices/lab_pin.sym} -280 370 0 1 {name=l67 lab=tx0}
C {devices/lab_pin.sym} -280 340 0 1 {name=l68 lab=vss}
C {asap7/nfet.sym} 30 340 0 0 {name=N18 model=nmos_slvt l=20n nfin=1 m=\{unit\}}
T {matches its partner} 60 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 50 310 0 1 {name=l69 lab=iop}
C {devices/lab_pin.sym} 10 340 0 0 {name=l70 lab=inn}
C {devices/lab_pin.sym} 50 370 0 1 {name=l71 lab=tx0}
C {devices/lab_pin.sym} 50 340 0 1 {name=l72 lab=vss}
C {asap7/pfet.sym} 360 340 0 0 {name=N19 model=pmos_lvt l=20n nfin=1 m=1}
T {bit 1 inverter, one fin: it drives two gates at dc} 390 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 310 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 340 340 0 0 {name=l74 lab=code1}
C {devices/lab_pin.sym} 380 370 0 1 {name=l75 lab=cb1}
C {devices/lab_pin.sym} 380 340 0 1 {name=l76 lab=vdd}
C {asap7/nfet.sym} 690 340 0 0 {name=N20 model=nmos_lvt l=20n nfin=1 m=1}
T {one fin, static load} 720 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 710 310 0 1 {name=l77 lab=cb1}
C {devices/lab_pin.sym} 670 340 0 0 {name=l78 lab=code1}
C {devices/lab_pin.sym} 710 370 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 710 340 0 1 {name=l80 lab=vss}
C {asap7/nfet.sym} -300 490 0 0 {name=N21 model=nmos_slvt l=20n nfin=1 m=1}
T {passes nbias to the straight tail of bit 1; carries no dc} -270 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 460 0 1 {name=l81 lab=nbias}
C {devices/lab_pin.sym} -320 490 0 0 {name=l82 lab=code1}
C {devices/lab_pin.sym} -280 520 0 1 {name=l83 lab=gs1}
C {devices/lab_pin.sym} -280 490 0 1 {name=l84 lab=vss}
C {asap7/nfet.sym} 30 490 0 0 {name=N22 model=nmos_slvt l=20n nfin=1 m=1}
T {holds that tail off, one fin} 60 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 50 460 0 1 {name=l85 lab=gs1}
C {devices/lab_pin.sym} 10 490 0 0 {name=l86 lab=cb1}
C {devices/lab_pin.sym} 50 520 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 50 490 0 1 {name=l88 lab=vss}
C {asap7/nfet.sym} 360 490 0 0 {name=N23 model=nmos_slvt l=20n nfin=1 m=1}
T {passes nbias to the crossed tail of bit 1} 390 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 460 0 1 {name=l89 lab=nbias}
C {devices/lab_pin.sym} 340 490 0 0 {name=l90 lab=cb1}
C {devices/lab_pin.sym} 380 520 0 1 {name=l91 lab=gx1}
C {devices/lab_pin.sym} 380 490 0 1 {name=l92 lab=vss}
C {asap7/nfet.sym} 690 490 0 0 {name=N24 model=nmos_slvt l=20n nfin=1 m=1}
T {holds the crossed tail off} 720 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 710 460 0 1 {name=l93 lab=gx1}
C {devices/lab_pin.sym} 670 490 0 0 {name=l94 lab=code1}
C {devices/lab_pin.sym} 710 520 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 710 490 0 1 {name=l96 lab=vss}
C {asap7/nfet.sym} -300 640 0 0 {name=N25 model=nmos_slvt l=20n nfin=1 m=\{2*unit\}}
T {20 uA a unit: weight 2} -270 610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 610 0 1 {name=l97 lab=ts1}
C {devices/lab_pin.sym} -320 640 0 0 {name=l98 lab=gs1}
C {devices/lab_pin.sym} -280 670 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} -280 640 0 1 {name=l100 lab=vss}
C {asap7/nfet.sym} 30 640 0 0 {name=N26 model=nmos_slvt l=20n nfin=1 m=\{2*unit\}}
T {same density as the a half, so an off bit cancels} 60 610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 50 610 0 1 {name=l101 lab=iop}
C {devices/lab_pin.sym} 10 640 0 0 {name=l102 lab=inp}
C {devices/lab_pin.sym} 50 670 0 1 {name=l103 lab=ts1}
C {devices/lab_pin.sym} 50 640 0 1 {name=l104 lab=vss}
C {asap7/nfet.sym} 360 640 0 0 {name=N27 model=nmos_slvt l=20n nfin=1 m=\{2*unit\}}
T {matches its partner} 390 610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 610 0 1 {name=l105 lab=ion}
C {devices/lab_pin.sym} 340 640 0 0 {name=l106 lab=inn}
C {devices/lab_pin.sym} 380 670 0 1 {name=l107 lab=ts1}
C {devices/lab_pin.sym} 380 640 0 1 {name=l108 lab=vss}
C {asap7/nfet.sym} 690 640 0 0 {name=N28 model=nmos_slvt l=20n nfin=1 m=\{2*unit\}}
T {same current as the straight tail} 720 610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 710 610 0 1 {name=l109 lab=tx1}
C {devices/lab_pin.sym} 670 640 0 0 {name=l110 lab=gx1}
C {devices/lab_pin.sym} 710 670 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 710 640 0 1 {name=l112 lab=vss}
C {asap7/nfet.sym} -300 790 0 0 {name=N29 model=nmos_slvt l=20n nfin=1 m=\{2*unit\}}
T {crossed copy: cancels the a half when the bit is off} -270 760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 760 0 1 {name=l113 lab=ion}
C {devices/lab_pin.sym} -320 790 0 0 {name=l114 lab=inp}
C {devices/lab_pin.sym} -280 820 0 1 {name=l115 lab=tx1}
C {devices/lab_pin.sym} -280 790 0 1 {name=l116 lab=vss}
C {asap7/nfet.sym} 30 790 0 0 {name=N30 model=nmos_slvt l=20n nfin=1 m=\{2*unit\}}
T {matches its partner} 60 760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 50 760 0 1 {name=l117 lab=iop}
C {devices/lab_pin.sym} 10 790 0 0 {name=l118 lab=inn}
C {devices/lab_pin.sym} 50 820 0 1 {name=l119 lab=tx1}
C {devices/lab_pin.sym} 50 790 0 1 {name=l120 lab=vss}
C {asap7/pfet.sym} 360 790 0 0 {name=N31 model=pmos_lvt l=20n nfin=1 m=1}
T {bit 2 inverter, one fin: it drives two gates at dc} 390 760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 760 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 340 790 0 0 {name=l122 lab=code2}
C {devices/lab_pin.sym} 380 820 0 1 {name=l123 lab=cb2}
C {devices/lab_pin.sym} 380 790 0 1 {name=l124 lab=vdd}
C {asap7/nfet.sym} 690 790 0 0 {name=N32 model=nmos_lvt l=20n nfin=1 m=1}
T {one fin, static load} 720 760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 710 760 0 1 {name=l125 lab=cb2}
C {devices/lab_pin.sym} 670 790 0 0 {name=l126 lab=code2}
C {devices/lab_pin.sym} 710 820 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 710 790 0 1 {name=l128 lab=vss}
C {asap7/nfet.sym} -300 940 0 0 {name=N33 model=nmos_slvt l=20n nfin=1 m=1}
T {passes nbias to the straight tail of bit 2; carries no dc} -270 910 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 910 0 1 {name=l129 lab=nbias}
C {devices/lab_pin.sym} -320 940 0 0 {name=l130 lab=code2}
C {devices/lab_pin.sym} -280 970 0 1 {name=l131 lab=gs2}
C {devices/lab_pin.sym} -280 940 0 1 {name=l132 lab=vss}
C {asap7/nfet.sym} 30 940 0 0 {name=N34 model=nmos_slvt l=20n nfin=1 m=1}
T {holds that tail off, one fin} 60 910 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 50 910 0 1 {name=l133 lab=gs2}
C {devices/lab_pin.sym} 10 940 0 0 {name=l134 lab=cb2}
C {devices/lab_pin.sym} 50 970 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 50 940 0 1 {name=l136 lab=vss}
C {asap7/nfet.sym} 360 940 0 0 {name=N35 model=nmos_slvt l=20n nfin=1 m=1}
T {passes nbias to the crossed tail of bit 2} 390 910 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 910 0 1 {name=l137 lab=nbias}
C {devices/lab_pin.sym} 340 940 0 0 {name=l138 lab=cb2}
C {devices/lab_pin.sym} 380 970 0 1 {name=l139 lab=gx2}
C {devices/lab_pin.sym} 380 940 0 1 {name=l140 lab=vss}
C {asap7/nfet.sym} 690 940 0 0 {name=N36 model=nmos_slvt l=20n nfin=1 m=1}
T {holds the crossed tail off} 720 910 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 710 910 0 1 {name=l141 lab=gx2}
C {devices/lab_pin.sym} 670 940 0 0 {name=l142 lab=code2}
C {devices/lab_pin.sym} 710 970 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 710 940 0 1 {name=l144 lab=vss}
C {asap7/nfet.sym} -300 1090 0 0 {name=N37 model=nmos_slvt l=20n nfin=1 m=\{4*unit\}}
T {40 uA a unit: weight 4} -270 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 1060 0 1 {name=l145 lab=ts2}
C {devices/lab_pin.sym} -320 1090 0 0 {name=l146 lab=gs2}
C {devices/lab_pin.sym} -280 1120 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} -280 1090 0 1 {name=l148 lab=vss}
C {asap7/nfet.sym} 30 1090 0 0 {name=N38 model=nmos_slvt l=20n nfin=1 m=\{4*unit\}}
T {same density as the a half, so an off bit cancels} 60 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 50 1060 0 1 {name=l149 lab=iop}
C {devices/lab_pin.sym} 10 1090 0 0 {name=l150 lab=inp}
C {devices/lab_pin.sym} 50 1120 0 1 {name=l151 lab=ts2}
C {devices/lab_pin.sym} 50 1090 0 1 {name=l152 lab=vss}
C {asap7/nfet.sym} 360 1090 0 0 {name=N39 model=nmos_slvt l=20n nfin=1 m=\{4*unit\}}
T {matches its partner} 390 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 1060 0 1 {name=l153 lab=ion}
C {devices/lab_pin.sym} 340 1090 0 0 {name=l154 lab=inn}
C {devices/lab_pin.sym} 380 1120 0 1 {name=l155 lab=ts2}
C {devices/lab_pin.sym} 380 1090 0 1 {name=l156 lab=vss}
C {asap7/nfet.sym} 690 1090 0 0 {name=N40 model=nmos_slvt l=20n nfin=1 m=\{4*unit\}}
T {same current as the straight tail} 720 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 710 1060 0 1 {name=l157 lab=tx2}
C {devices/lab_pin.sym} 670 1090 0 0 {name=l158 lab=gx2}
C {devices/lab_pin.sym} 710 1120 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 710 1090 0 1 {name=l160 lab=vss}
C {asap7/nfet.sym} -300 1240 0 0 {name=N41 model=nmos_slvt l=20n nfin=1 m=\{4*unit\}}
T {crossed copy: cancels the a half when the bit is off} -270 1210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 1210 0 1 {name=l161 lab=ion}
C {devices/lab_pin.sym} -320 1240 0 0 {name=l162 lab=inp}
C {devices/lab_pin.sym} -280 1270 0 1 {name=l163 lab=tx2}
C {devices/lab_pin.sym} -280 1240 0 1 {name=l164 lab=vss}
C {asap7/nfet.sym} 30 1240 0 0 {name=N42 model=nmos_slvt l=20n nfin=1 m=\{4*unit\}}
T {matches its partner} 60 1210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 50 1210 0 1 {name=l165 lab=iop}
C {devices/lab_pin.sym} 10 1240 0 0 {name=l166 lab=inn}
C {devices/lab_pin.sym} 50 1270 0 1 {name=l167 lab=tx2}
C {devices/lab_pin.sym} 50 1240 0 1 {name=l168 lab=vss}
C {asap7/nfet.sym} 360 1240 0 0 {name=N43 model=nmos_rvt l=20n nfin=1 m=1}
T {pulls nbias low in idle, one rvt fin for least leakage} 390 1210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 1210 0 1 {name=l169 lab=nbias}
C {devices/lab_pin.sym} 340 1240 0 0 {name=l170 lab=pd}
C {devices/lab_pin.sym} 380 1270 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 380 1240 0 1 {name=l172 lab=vss}
