v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6-bit r-2r dac referred to vdd: a leg at vss for each set bit, so code 0 is vdd} -380 -620 0 0 0.3 0.3 {}
T {the shunt to vdd scales the ladder by 0.28, so the span is a ratio of resistors times vdd} -380 -590 0 0 0.3 0.3 {}
T {pd high lifts every leg to vdd, and no current flows} -380 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -560 -500 0 0 {name=p1 lab=r5}
C {devices/ipin.sym} -560 -460 0 0 {name=p2 lab=r4}
C {devices/ipin.sym} -560 -420 0 0 {name=p3 lab=r3}
C {devices/ipin.sym} -560 -380 0 0 {name=p4 lab=r2}
C {devices/ipin.sym} -560 -340 0 0 {name=p5 lab=r1}
C {devices/ipin.sym} -560 -300 0 0 {name=p6 lab=r0}
C {devices/opin.sym} -560 -260 0 0 {name=p7 lab=vdac}
C {devices/ipin.sym} -560 -220 0 0 {name=p8 lab=pd}
C {devices/iopin.sym} -560 -180 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -560 -140 0 0 {name=p10 lab=vss}
T {power-down} -340 -520 0 0 0.25 0.25 {}
C {asap7/pfet.sym} -300 -440 0 0 {name=N1 model=pmos_rvt l=20n nfin=2 m=1}
T {2 fins: the nand gates switch only with pd} -270 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 -470 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -320 -440 0 0 {name=l12 lab=pd}
C {devices/lab_pin.sym} -280 -410 0 1 {name=l13 lab=pdb}
C {devices/lab_pin.sym} -280 -440 0 1 {name=l14 lab=vdd}
C {asap7/nfet.sym} -300 -320 0 0 {name=N2 model=nmos_rvt l=20n nfin=2 m=1}
T {same as N1} -270 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 -350 0 1 {name=l15 lab=pdb}
C {devices/lab_pin.sym} -320 -320 0 0 {name=l16 lab=pd}
C {devices/lab_pin.sym} -280 -290 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} -280 -320 0 1 {name=l18 lab=vss}
T {leg drivers: nand of the code bit and pdb} -40 -520 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 0 -440 0 0 {name=N3 model=pmos_lvt l=20n nfin=24 m=1}
T {24 fins: leg switches far below 12k, steps within 0.1 step of nominal} 30 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l20 lab=r0}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l21 lab=leg0}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l22 lab=vdd}
C {asap7/pfet.sym} 0 -320 0 0 {name=N4 model=pmos_lvt l=20n nfin=24 m=1}
T {same as N3} 30 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l24 lab=pdb}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l25 lab=leg0}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l26 lab=vdd}
C {asap7/nfet.sym} 0 -200 0 0 {name=N5 model=nmos_lvt l=20n nfin=48 m=1}
T {48 fins: two in series match the pull-up} 30 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l27 lab=leg0}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l28 lab=r0}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l29 lab=stack0}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l30 lab=vss}
C {asap7/nfet.sym} 0 -80 0 0 {name=N6 model=nmos_lvt l=20n nfin=48 m=1}
T {matches N5} 30 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l31 lab=stack0}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l32 lab=pdb}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l34 lab=vss}
C {asap7/pfet.sym} 300 -440 0 0 {name=N7 model=pmos_lvt l=20n nfin=24 m=1}
T {matches N3} 330 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l36 lab=r1}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l37 lab=leg1}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l38 lab=vdd}
C {asap7/pfet.sym} 300 -320 0 0 {name=N8 model=pmos_lvt l=20n nfin=24 m=1}
T {matches N3} 330 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l40 lab=pdb}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l41 lab=leg1}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l42 lab=vdd}
C {asap7/nfet.sym} 300 -200 0 0 {name=N9 model=nmos_lvt l=20n nfin=48 m=1}
T {matches N5} 330 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l43 lab=leg1}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l44 lab=r1}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l45 lab=stack1}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l46 lab=vss}
C {asap7/nfet.sym} 300 -80 0 0 {name=N10 model=nmos_lvt l=20n nfin=48 m=1}
T {matches N5} 330 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l47 lab=stack1}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l48 lab=pdb}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l50 lab=vss}
C {asap7/pfet.sym} 600 -440 0 0 {name=N11 model=pmos_lvt l=20n nfin=24 m=1}
T {matches N3} 630 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 580 -440 0 0 {name=l52 lab=r2}
C {devices/lab_pin.sym} 620 -410 0 1 {name=l53 lab=leg2}
C {devices/lab_pin.sym} 620 -440 0 1 {name=l54 lab=vdd}
C {asap7/pfet.sym} 600 -320 0 0 {name=N12 model=pmos_lvt l=20n nfin=24 m=1}
T {matches N3} 630 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 580 -320 0 0 {name=l56 lab=pdb}
C {devices/lab_pin.sym} 620 -290 0 1 {name=l57 lab=leg2}
C {devices/lab_pin.sym} 620 -320 0 1 {name=l58 lab=vdd}
C {asap7/nfet.sym} 600 -200 0 0 {name=N13 model=nmos_lvt l=20n nfin=48 m=1}
T {matches N5} 630 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l59 lab=leg2}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l60 lab=r2}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l61 lab=stack2}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l62 lab=vss}
C {asap7/nfet.sym} 600 -80 0 0 {name=N14 model=nmos_lvt l=20n nfin=48 m=1}
T {matches N5} 630 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -110 0 1 {name=l63 lab=stack2}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l64 lab=pdb}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l66 lab=vss}
C {asap7/pfet.sym} 900 -440 0 0 {name=N15 model=pmos_lvt l=20n nfin=24 m=1}
T {matches N3} 930 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 880 -440 0 0 {name=l68 lab=r3}
C {devices/lab_pin.sym} 920 -410 0 1 {name=l69 lab=leg3}
C {devices/lab_pin.sym} 920 -440 0 1 {name=l70 lab=vdd}
C {asap7/pfet.sym} 900 -320 0 0 {name=N16 model=pmos_lvt l=20n nfin=24 m=1}
T {matches N3} 930 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 880 -320 0 0 {name=l72 lab=pdb}
C {devices/lab_pin.sym} 920 -290 0 1 {name=l73 lab=leg3}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l74 lab=vdd}
C {asap7/nfet.sym} 900 -200 0 0 {name=N17 model=nmos_lvt l=20n nfin=48 m=1}
T {matches N5} 930 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l75 lab=leg3}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l76 lab=r3}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l77 lab=stack3}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l78 lab=vss}
C {asap7/nfet.sym} 900 -80 0 0 {name=N18 model=nmos_lvt l=20n nfin=48 m=1}
T {matches N5} 930 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -110 0 1 {name=l79 lab=stack3}
C {devices/lab_pin.sym} 880 -80 0 0 {name=l80 lab=pdb}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l82 lab=vss}
C {asap7/pfet.sym} 1200 -440 0 0 {name=N19 model=pmos_lvt l=20n nfin=24 m=1}
T {matches N3} 1230 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1180 -440 0 0 {name=l84 lab=r4}
C {devices/lab_pin.sym} 1220 -410 0 1 {name=l85 lab=leg4}
C {devices/lab_pin.sym} 1220 -440 0 1 {name=l86 lab=vdd}
C {asap7/pfet.sym} 1200 -320 0 0 {name=N20 model=pmos_lvt l=20n nfin=24 m=1}
T {matches N3} 1230 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1180 -320 0 0 {name=l88 lab=pdb}
C {devices/lab_pin.sym} 1220 -290 0 1 {name=l89 lab=leg4}
C {devices/lab_pin.sym} 1220 -320 0 1 {name=l90 lab=vdd}
C {asap7/nfet.sym} 1200 -200 0 0 {name=N21 model=nmos_lvt l=20n nfin=48 m=1}
T {matches N5} 1230 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l91 lab=leg4}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l92 lab=r4}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l93 lab=stack4}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l94 lab=vss}
C {asap7/nfet.sym} 1200 -80 0 0 {name=N22 model=nmos_lvt l=20n nfin=48 m=1}
T {matches N5} 1230 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -110 0 1 {name=l95 lab=stack4}
C {devices/lab_pin.sym} 1180 -80 0 0 {name=l96 lab=pdb}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1220 -80 0 1 {name=l98 lab=vss}
C {asap7/pfet.sym} 1500 -440 0 0 {name=N23 model=pmos_lvt l=20n nfin=24 m=1}
T {matches N3} 1530 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1480 -440 0 0 {name=l100 lab=r5}
C {devices/lab_pin.sym} 1520 -410 0 1 {name=l101 lab=leg5}
C {devices/lab_pin.sym} 1520 -440 0 1 {name=l102 lab=vdd}
C {asap7/pfet.sym} 1500 -320 0 0 {name=N24 model=pmos_lvt l=20n nfin=24 m=1}
T {matches N3} 1530 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -350 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1480 -320 0 0 {name=l104 lab=pdb}
C {devices/lab_pin.sym} 1520 -290 0 1 {name=l105 lab=leg5}
C {devices/lab_pin.sym} 1520 -320 0 1 {name=l106 lab=vdd}
C {asap7/nfet.sym} 1500 -200 0 0 {name=N25 model=nmos_lvt l=20n nfin=48 m=1}
T {matches N5} 1530 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l107 lab=leg5}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l108 lab=r5}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l109 lab=stack5}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l110 lab=vss}
C {asap7/nfet.sym} 1500 -80 0 0 {name=N26 model=nmos_lvt l=20n nfin=48 m=1}
T {matches N5} 1530 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -110 0 1 {name=l111 lab=stack5}
C {devices/lab_pin.sym} 1480 -80 0 0 {name=l112 lab=pdb}
C {devices/lab_pin.sym} 1520 -50 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1520 -80 0 1 {name=l114 lab=vss}
C {asap7/pfet.sym} 1800 -440 0 0 {name=N27 model=pmos_lvt l=20n nfin=24 m=1}
T {always on: the end leg sees a switch like every leg} 1830 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -470 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1780 -440 0 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 1820 -410 0 1 {name=l117 lab=end}
C {devices/lab_pin.sym} 1820 -440 0 1 {name=l118 lab=vdd}
T {ladder} -340 40 0 0 0.25 0.25 {}
C {asap7/res.sym} -300 120 0 0 {name=R1 value=12k}
T {2R end leg} -280 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -300 90 0 0 {name=l119 lab=end}
C {devices/lab_pin.sym} -300 150 0 0 {name=l120 lab=node0}
C {asap7/res.sym} -100 120 0 0 {name=R2 value=12k}
T {2R leg} -80 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -100 90 0 0 {name=l121 lab=leg0}
C {devices/lab_pin.sym} -100 150 0 0 {name=l122 lab=node0}
C {asap7/res.sym} 100 120 0 0 {name=R3 value=12k}
C {devices/lab_pin.sym} 100 90 0 0 {name=l123 lab=leg1}
C {devices/lab_pin.sym} 100 150 0 0 {name=l124 lab=node1}
C {asap7/res.sym} 300 120 0 0 {name=R4 value=12k}
C {devices/lab_pin.sym} 300 90 0 0 {name=l125 lab=leg2}
C {devices/lab_pin.sym} 300 150 0 0 {name=l126 lab=node2}
C {asap7/res.sym} 500 120 0 0 {name=R5 value=12k}
C {devices/lab_pin.sym} 500 90 0 0 {name=l127 lab=leg3}
C {devices/lab_pin.sym} 500 150 0 0 {name=l128 lab=node3}
C {asap7/res.sym} 700 120 0 0 {name=R6 value=12k}
C {devices/lab_pin.sym} 700 90 0 0 {name=l129 lab=leg4}
C {devices/lab_pin.sym} 700 150 0 0 {name=l130 lab=node4}
C {asap7/res.sym} 900 120 0 0 {name=R7 value=12k}
C {devices/lab_pin.sym} 900 90 0 0 {name=l131 lab=leg5}
C {devices/lab_pin.sym} 900 150 0 0 {name=l132 lab=vdac}
C {asap7/res.sym} -100 300 0 0 {name=R8 value=6k}
T {R: 6k keeps the output near 1.7 kohm, for 0.8 pF on vref} -80 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -100 270 0 0 {name=l133 lab=node0}
C {devices/lab_pin.sym} -100 330 0 0 {name=l134 lab=node1}
C {asap7/res.sym} 100 300 0 0 {name=R9 value=6k}
C {devices/lab_pin.sym} 100 270 0 0 {name=l135 lab=node1}
C {devices/lab_pin.sym} 100 330 0 0 {name=l136 lab=node2}
C {asap7/res.sym} 300 300 0 0 {name=R10 value=6k}
C {devices/lab_pin.sym} 300 270 0 0 {name=l137 lab=node2}
C {devices/lab_pin.sym} 300 330 0 0 {name=l138 lab=node3}
C {asap7/res.sym} 500 300 0 0 {name=R11 value=6k}
C {devices/lab_pin.sym} 500 270 0 0 {name=l139 lab=node3}
C {devices/lab_pin.sym} 500 330 0 0 {name=l140 lab=node4}
C {asap7/res.sym} 700 300 0 0 {name=R12 value=6k}
C {devices/lab_pin.sym} 700 270 0 0 {name=l141 lab=node4}
C {devices/lab_pin.sym} 700 330 0 0 {name=l142 lab=vdac}
C {asap7/res.sym} 1300 300 0 0 {name=R13 value=2.33k}
T {0.28 of the ladder: 0.18 V of span at ss, 3.3 mV steps at ff} 1320 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l144 lab=vdac}
