v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm latch: nmos pair on a clocked tail, every node precharged high while clk is low} -1000 -600 0 0 0.3 0.3 {}
T {trim: two complementary r-2r ladders pull the gates apart through 45k against 12k from the pins} -1000 -570 0 0 0.3 0.3 {}
T {code 64 balances the ladders, and each step up lowers the threshold of inp - inn by 0.26 vdd / 64} -1000 -540 0 0 0.3 0.3 {}
C {devices/ipin.sym} -1000 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -1000 -260 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -1000 -220 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -1000 -180 0 0 {name=p4 lab=trim6}
C {devices/ipin.sym} -1000 -140 0 0 {name=p5 lab=trim5}
C {devices/ipin.sym} -1000 -100 0 0 {name=p6 lab=trim4}
C {devices/ipin.sym} -1000 -60 0 0 {name=p7 lab=trim3}
C {devices/ipin.sym} -1000 -20 0 0 {name=p8 lab=trim2}
C {devices/ipin.sym} -1000 20 0 0 {name=p9 lab=trim1}
C {devices/ipin.sym} -1000 60 0 0 {name=p10 lab=trim0}
C {devices/opin.sym} -1000 100 0 0 {name=p11 lab=outp}
C {devices/opin.sym} -1000 140 0 0 {name=p12 lab=outn}
C {devices/iopin.sym} -1000 180 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -1000 220 0 0 {name=p14 lab=vss}
T {input network} -640 -390 0 0 0.25 0.25 {}
C {asap7/res.sym} -600 -300 0 0 {name=R1 value=12k}
T {12k against the 45k ladder: the end codes move the threshold by 0.26 vdd, 4 ps with the gate} -580 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -600 -330 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} -600 -270 0 0 {name=l2 lab=gatep}
C {asap7/res.sym} -600 -180 0 0 {name=R2 value=12k}
T {matches R1} -580 -190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -600 -210 0 0 {name=l3 lab=inn}
C {devices/lab_pin.sym} -600 -150 0 0 {name=l4 lab=gaten}
T {clocked tail and input pair} -140 -390 0 0 0.25 0.25 {}
C {asap7/nfet.sym} -100 -300 0 0 {name=N1 model=nmos_slvt l=20n nfin=4 m=3}
T {12 fins: the tail falls within the clock edge} -70 -330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 -330 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} -80 -270 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -80 -300 0 1 {name=l8 lab=vss}
C {asap7/nfet.sym} -100 -180 0 0 {name=N2 model=nmos_slvt l=20n nfin=4 m=2}
T {8 fins: 5 mV reaches the outputs in 26 ps at ss, 0.6 fF on the gate} -70 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 -210 0 1 {name=l9 lab=intp}
C {devices/lab_pin.sym} -120 -180 0 0 {name=l10 lab=gatep}
C {devices/lab_pin.sym} -80 -150 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} -80 -180 0 1 {name=l12 lab=vss}
C {asap7/nfet.sym} -100 -60 0 0 {name=N3 model=nmos_slvt l=20n nfin=4 m=2}
T {matches N2} -70 -90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 -90 0 1 {name=l13 lab=intn}
C {devices/lab_pin.sym} -120 -60 0 0 {name=l14 lab=gaten}
C {devices/lab_pin.sym} -80 -30 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} -80 -60 0 1 {name=l16 lab=vss}
T {regeneration} 360 -390 0 0 0.25 0.25 {}
C {asap7/nfet.sym} 400 -300 0 0 {name=N4 model=nmos_slvt l=20n nfin=4 m=1}
T {4 fins: half the pair, turns on as the integration ends} 430 -330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l17 lab=latchp}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l18 lab=latchn}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l19 lab=intp}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l20 lab=vss}
C {asap7/nfet.sym} 400 -180 0 0 {name=N5 model=nmos_slvt l=20n nfin=4 m=1}
T {matches N4} 430 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l21 lab=latchn}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l22 lab=latchp}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l23 lab=intn}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l24 lab=vss}
C {asap7/pfet.sym} 400 -60 0 0 {name=N6 model=pmos_slvt l=20n nfin=2 m=1}
T {2 fins: restores the losing side} 430 -90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l26 lab=latchn}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l27 lab=latchp}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l28 lab=vdd}
C {asap7/pfet.sym} 400 60 0 0 {name=N7 model=pmos_slvt l=20n nfin=2 m=1}
T {matches N6} 430 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 30 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 380 60 0 0 {name=l30 lab=latchp}
C {devices/lab_pin.sym} 420 90 0 1 {name=l31 lab=latchn}
C {devices/lab_pin.sym} 420 60 0 1 {name=l32 lab=vdd}
T {precharge while clk is low} 860 -390 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 900 -300 0 0 {name=N8 model=pmos_slvt l=20n nfin=2 m=1}
T {2 fins: latch node back to vdd well within the low half} 930 -330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l35 lab=latchp}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l36 lab=vdd}
C {asap7/pfet.sym} 900 -180 0 0 {name=N9 model=pmos_slvt l=20n nfin=2 m=1}
T {matches N8} 930 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -210 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 880 -180 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l39 lab=latchn}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l40 lab=vdd}
C {asap7/pfet.sym} 900 -60 0 0 {name=N10 model=pmos_slvt l=20n nfin=1 m=1}
T {1 fin: clears the integration node, least capacitance} 930 -90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -90 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l43 lab=intp}
C {devices/lab_pin.sym} 920 -60 0 1 {name=l44 lab=vdd}
C {asap7/pfet.sym} 900 60 0 0 {name=N11 model=pmos_slvt l=20n nfin=1 m=1}
T {matches N10} 930 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 30 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 880 60 0 0 {name=l46 lab=clk}
C {devices/lab_pin.sym} 920 90 0 1 {name=l47 lab=intn}
C {devices/lab_pin.sym} 920 60 0 1 {name=l48 lab=vdd}
T {output buffers} 1360 -390 0 0 0.25 0.25 {}
T {the nand latch loads its inputs according to the state it holds. buffers keep it} 1360 -365 0 0 0.2 0.2 {}
T {off the latch nodes, which it otherwise made hysteretic by about 40 mV} 1360 -345 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1400 -300 0 0 {name=N12 model=pmos_slvt l=20n nfin=2 m=1}
T {2 fins: light load on the latch node} 1430 -330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l50 lab=latchp}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l51 lab=bufferp}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l52 lab=vdd}
C {asap7/nfet.sym} 1400 -180 0 0 {name=N13 model=nmos_slvt l=20n nfin=2 m=1}
T {same as N12} 1430 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -210 0 1 {name=l53 lab=bufferp}
C {devices/lab_pin.sym} 1380 -180 0 0 {name=l54 lab=latchp}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l56 lab=vss}
C {asap7/pfet.sym} 1400 -60 0 0 {name=N14 model=pmos_slvt l=20n nfin=2 m=1}
T {matches N12} 1430 -90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -90 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l58 lab=latchn}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l59 lab=buffern}
C {devices/lab_pin.sym} 1420 -60 0 1 {name=l60 lab=vdd}
C {asap7/nfet.sym} 1400 60 0 0 {name=N15 model=nmos_slvt l=20n nfin=2 m=1}
T {matches N13} 1430 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l61 lab=buffern}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l62 lab=latchn}
C {devices/lab_pin.sym} 1420 90 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1420 60 0 1 {name=l64 lab=vss}
C {asap7/pfet.sym} 1400 180 0 0 {name=N16 model=pmos_slvt l=20n nfin=4 m=1}
T {4 fins: drives the sr latch input} 1430 150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1380 180 0 0 {name=l66 lab=bufferp}
C {devices/lab_pin.sym} 1420 210 0 1 {name=l67 lab=outn}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l68 lab=vdd}
C {asap7/nfet.sym} 1400 300 0 0 {name=N17 model=nmos_slvt l=20n nfin=4 m=1}
T {same as N16} 1430 270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l69 lab=outn}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l70 lab=bufferp}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l72 lab=vss}
C {asap7/pfet.sym} 1400 420 0 0 {name=N18 model=pmos_slvt l=20n nfin=4 m=1}
T {matches N16} 1430 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1380 420 0 0 {name=l74 lab=buffern}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l75 lab=outp}
C {devices/lab_pin.sym} 1420 420 0 1 {name=l76 lab=vdd}
C {asap7/nfet.sym} 1400 540 0 0 {name=N19 model=nmos_slvt l=20n nfin=4 m=1}
T {matches N17} 1430 510 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l77 lab=outp}
C {devices/lab_pin.sym} 1380 540 0 0 {name=l78 lab=buffern}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1420 540 0 1 {name=l80 lab=vss}
T {trim switches: legp follows the bit, legn is its complement} -640 610 0 0 0.25 0.25 {}
C {asap7/pfet.sym} -600 700 0 0 {name=N20 model=pmos_lvt l=20n nfin=4 m=2}
T {8 fins: 0.9k like the nmos, 1% of the 90k leg} -570 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -580 670 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} -620 700 0 0 {name=l82 lab=trim0}
C {devices/lab_pin.sym} -580 730 0 1 {name=l83 lab=legn0}
C {devices/lab_pin.sym} -580 700 0 1 {name=l84 lab=vdd}
C {asap7/nfet.sym} -600 820 0 0 {name=N21 model=nmos_lvt l=20n nfin=3 m=2}
T {6 fins: 0.9k, 1% of the 90k leg} -570 790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -580 790 0 1 {name=l85 lab=legn0}
C {devices/lab_pin.sym} -620 820 0 0 {name=l86 lab=trim0}
C {devices/lab_pin.sym} -580 850 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} -580 820 0 1 {name=l88 lab=vss}
C {asap7/pfet.sym} -600 940 0 0 {name=N22 model=pmos_lvt l=20n nfin=4 m=2}
T {same as N20} -570 910 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -580 910 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} -620 940 0 0 {name=l90 lab=legn0}
C {devices/lab_pin.sym} -580 970 0 1 {name=l91 lab=legp0}
C {devices/lab_pin.sym} -580 940 0 1 {name=l92 lab=vdd}
C {asap7/nfet.sym} -600 1060 0 0 {name=N23 model=nmos_lvt l=20n nfin=3 m=2}
T {same as N21} -570 1030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -580 1030 0 1 {name=l93 lab=legp0}
C {devices/lab_pin.sym} -620 1060 0 0 {name=l94 lab=legn0}
C {devices/lab_pin.sym} -580 1090 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} -580 1060 0 1 {name=l96 lab=vss}
C {asap7/pfet.sym} -100 700 0 0 {name=N24 model=pmos_lvt l=20n nfin=4 m=2}
T {same as N20} -70 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 670 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} -120 700 0 0 {name=l98 lab=trim1}
C {devices/lab_pin.sym} -80 730 0 1 {name=l99 lab=legn1}
C {devices/lab_pin.sym} -80 700 0 1 {name=l100 lab=vdd}
C {asap7/nfet.sym} -100 820 0 0 {name=N25 model=nmos_lvt l=20n nfin=3 m=2}
T {same as N21} -70 790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 790 0 1 {name=l101 lab=legn1}
C {devices/lab_pin.sym} -120 820 0 0 {name=l102 lab=trim1}
C {devices/lab_pin.sym} -80 850 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} -80 820 0 1 {name=l104 lab=vss}
C {asap7/pfet.sym} -100 940 0 0 {name=N26 model=pmos_lvt l=20n nfin=4 m=2}
T {same as N20} -70 910 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 910 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} -120 940 0 0 {name=l106 lab=legn1}
C {devices/lab_pin.sym} -80 970 0 1 {name=l107 lab=legp1}
C {devices/lab_pin.sym} -80 940 0 1 {name=l108 lab=vdd}
C {asap7/nfet.sym} -100 1060 0 0 {name=N27 model=nmos_lvt l=20n nfin=3 m=2}
T {same as N21} -70 1030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 1030 0 1 {name=l109 lab=legp1}
C {devices/lab_pin.sym} -120 1060 0 0 {name=l110 lab=legn1}
C {devices/lab_pin.sym} -80 1090 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} -80 1060 0 1 {name=l112 lab=vss}
C {asap7/pfet.sym} 400 700 0 0 {name=N28 model=pmos_lvt l=20n nfin=4 m=2}
T {same as N20} 430 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 670 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 380 700 0 0 {name=l114 lab=trim2}
C {devices/lab_pin.sym} 420 730 0 1 {name=l115 lab=legn2}
C {devices/lab_pin.sym} 420 700 0 1 {name=l116 lab=vdd}
C {asap7/nfet.sym} 400 820 0 0 {name=N29 model=nmos_lvt l=20n nfin=3 m=2}
T {same as N21} 430 790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 790 0 1 {name=l117 lab=legn2}
C {devices/lab_pin.sym} 380 820 0 0 {name=l118 lab=trim2}
C {devices/lab_pin.sym} 420 850 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 420 820 0 1 {name=l120 lab=vss}
C {asap7/pfet.sym} 400 940 0 0 {name=N30 model=pmos_lvt l=20n nfin=4 m=2}
T {same as N20} 430 910 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 910 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 380 940 0 0 {name=l122 lab=legn2}
C {devices/lab_pin.sym} 420 970 0 1 {name=l123 lab=legp2}
C {devices/lab_pin.sym} 420 940 0 1 {name=l124 lab=vdd}
C {asap7/nfet.sym} 400 1060 0 0 {name=N31 model=nmos_lvt l=20n nfin=3 m=2}
T {same as N21} 430 1030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l125 lab=legp2}
C {devices/lab_pin.sym} 380 1060 0 0 {name=l126 lab=legn2}
C {devices/lab_pin.sym} 420 1090 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 420 1060 0 1 {name=l128 lab=vss}
C {asap7/pfet.sym} 900 700 0 0 {name=N32 model=pmos_lvt l=20n nfin=4 m=2}
T {same as N20} 930 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 670 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 880 700 0 0 {name=l130 lab=trim3}
C {devices/lab_pin.sym} 920 730 0 1 {name=l131 lab=legn3}
C {devices/lab_pin.sym} 920 700 0 1 {name=l132 lab=vdd}
C {asap7/nfet.sym} 900 820 0 0 {name=N33 model=nmos_lvt l=20n nfin=3 m=2}
T {same as N21} 930 790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 790 0 1 {name=l133 lab=legn3}
C {devices/lab_pin.sym} 880 820 0 0 {name=l134 lab=trim3}
C {devices/lab_pin.sym} 920 850 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 920 820 0 1 {name=l136 lab=vss}
C {asap7/pfet.sym} 900 940 0 0 {name=N34 model=pmos_lvt l=20n nfin=4 m=2}
T {same as N20} 930 910 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 910 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 880 940 0 0 {name=l138 lab=legn3}
C {devices/lab_pin.sym} 920 970 0 1 {name=l139 lab=legp3}
C {devices/lab_pin.sym} 920 940 0 1 {name=l140 lab=vdd}
C {asap7/nfet.sym} 900 1060 0 0 {name=N35 model=nmos_lvt l=20n nfin=3 m=2}
T {same as N21} 930 1030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l141 lab=legp3}
C {devices/lab_pin.sym} 880 1060 0 0 {name=l142 lab=legn3}
C {devices/lab_pin.sym} 920 1090 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 920 1060 0 1 {name=l144 lab=vss}
C {asap7/pfet.sym} -600 1220 0 0 {name=N36 model=pmos_lvt l=20n nfin=4 m=2}
T {same as N20} -570 1190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -580 1190 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} -620 1220 0 0 {name=l146 lab=trim4}
C {devices/lab_pin.sym} -580 1250 0 1 {name=l147 lab=legn4}
C {devices/lab_pin.sym} -580 1220 0 1 {name=l148 lab=vdd}
C {asap7/nfet.sym} -600 1340 0 0 {name=N37 model=nmos_lvt l=20n nfin=3 m=2}
T {same as N21} -570 1310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -580 1310 0 1 {name=l149 lab=legn4}
C {devices/lab_pin.sym} -620 1340 0 0 {name=l150 lab=trim4}
C {devices/lab_pin.sym} -580 1370 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} -580 1340 0 1 {name=l152 lab=vss}
C {asap7/pfet.sym} -600 1460 0 0 {name=N38 model=pmos_lvt l=20n nfin=4 m=2}
T {same as N20} -570 1430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -580 1430 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} -620 1460 0 0 {name=l154 lab=legn4}
C {devices/lab_pin.sym} -580 1490 0 1 {name=l155 lab=legp4}
C {devices/lab_pin.sym} -580 1460 0 1 {name=l156 lab=vdd}
C {asap7/nfet.sym} -600 1580 0 0 {name=N39 model=nmos_lvt l=20n nfin=3 m=2}
T {same as N21} -570 1550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -580 1550 0 1 {name=l157 lab=legp4}
C {devices/lab_pin.sym} -620 1580 0 0 {name=l158 lab=legn4}
C {devices/lab_pin.sym} -580 1610 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} -580 1580 0 1 {name=l160 lab=vss}
C {asap7/pfet.sym} -100 1220 0 0 {name=N40 model=pmos_lvt l=20n nfin=4 m=2}
T {same as N20} -70 1190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 1190 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} -120 1220 0 0 {name=l162 lab=trim5}
C {devices/lab_pin.sym} -80 1250 0 1 {name=l163 lab=legn5}
C {devices/lab_pin.sym} -80 1220 0 1 {name=l164 lab=vdd}
C {asap7/nfet.sym} -100 1340 0 0 {name=N41 model=nmos_lvt l=20n nfin=3 m=2}
T {same as N21} -70 1310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 1310 0 1 {name=l165 lab=legn5}
C {devices/lab_pin.sym} -120 1340 0 0 {name=l166 lab=trim5}
C {devices/lab_pin.sym} -80 1370 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} -80 1340 0 1 {name=l168 lab=vss}
C {asap7/pfet.sym} -100 1460 0 0 {name=N42 model=pmos_lvt l=20n nfin=4 m=2}
T {same as N20} -70 1430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 1430 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} -120 1460 0 0 {name=l170 lab=legn5}
C {devices/lab_pin.sym} -80 1490 0 1 {name=l171 lab=legp5}
C {devices/lab_pin.sym} -80 1460 0 1 {name=l172 lab=vdd}
C {asap7/nfet.sym} -100 1580 0 0 {name=N43 model=nmos_lvt l=20n nfin=3 m=2}
T {same as N21} -70 1550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 1550 0 1 {name=l173 lab=legp5}
C {devices/lab_pin.sym} -120 1580 0 0 {name=l174 lab=legn5}
C {devices/lab_pin.sym} -80 1610 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} -80 1580 0 1 {name=l176 lab=vss}
C {asap7/pfet.sym} 400 1220 0 0 {name=N44 model=pmos_lvt l=20n nfin=4 m=2}
T {same as N20} 430 1190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1190 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 380 1220 0 0 {name=l178 lab=trim6}
C {devices/lab_pin.sym} 420 1250 0 1 {name=l179 lab=legn6}
C {devices/lab_pin.sym} 420 1220 0 1 {name=l180 lab=vdd}
C {asap7/nfet.sym} 400 1340 0 0 {name=N45 model=nmos_lvt l=20n nfin=3 m=2}
T {same as N21} 430 1310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1310 0 1 {name=l181 lab=legn6}
C {devices/lab_pin.sym} 380 1340 0 0 {name=l182 lab=trim6}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 420 1340 0 1 {name=l184 lab=vss}
C {asap7/pfet.sym} 400 1460 0 0 {name=N46 model=pmos_lvt l=20n nfin=4 m=2}
T {same as N20} 430 1430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 380 1460 0 0 {name=l186 lab=legn6}
C {devices/lab_pin.sym} 420 1490 0 1 {name=l187 lab=legp6}
C {devices/lab_pin.sym} 420 1460 0 1 {name=l188 lab=vdd}
C {asap7/nfet.sym} 400 1580 0 0 {name=N47 model=nmos_lvt l=20n nfin=3 m=2}
T {same as N21} 430 1550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1550 0 1 {name=l189 lab=legp6}
C {devices/lab_pin.sym} 380 1580 0 0 {name=l190 lab=legn6}
C {devices/lab_pin.sym} 420 1610 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 420 1580 0 1 {name=l192 lab=vss}
C {asap7/nfet.sym} 900 1220 0 0 {name=N48 model=nmos_lvt l=20n nfin=3 m=2}
T {always on: the end leg of the p ladder sees a switch like every leg} 930 1190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1190 0 1 {name=l193 lab=endp}
C {devices/lab_pin.sym} 880 1220 0 0 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 920 1250 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 920 1220 0 1 {name=l196 lab=vss}
C {asap7/pfet.sym} 900 1340 0 0 {name=N49 model=pmos_lvt l=20n nfin=4 m=2}
T {always on to vdd: lifts the n ladder by one lsb, so code 64 is balanced} 930 1310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1310 0 1 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 880 1340 0 0 {name=l198 lab=vss}
C {devices/lab_pin.sym} 920 1370 0 1 {name=l199 lab=endn}
C {devices/lab_pin.sym} 920 1340 0 1 {name=l200 lab=vdd}
T {r-2r ladder into gatep, true bits} -640 1810 0 0 0.25 0.25 {}
C {asap7/res.sym} -600 1900 0 0 {name=R3 value=90k}
T {2R end leg, with its switch} -580 1890 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -600 1870 0 0 {name=l201 lab=endp}
C {devices/lab_pin.sym} -600 1930 0 0 {name=l202 lab=ladderp0}
C {asap7/res.sym} -360 1900 0 0 {name=R4 value=90k}
T {2R: 90k keeps both ladders under 15 uA} -340 1890 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -360 1870 0 0 {name=l203 lab=legp0}
C {devices/lab_pin.sym} -360 1930 0 0 {name=l204 lab=ladderp0}
C {asap7/res.sym} -360 2050 0 0 {name=R5 value=45.45k}
T {R plus half a switch, so a leg with its switch is 2R} -340 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -360 2020 0 0 {name=l205 lab=ladderp0}
C {devices/lab_pin.sym} -360 2080 0 0 {name=l206 lab=ladderp1}
C {asap7/res.sym} -120 1900 0 0 {name=R6 value=90k}
T {same as R4} -100 1890 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -120 1870 0 0 {name=l207 lab=legp1}
C {devices/lab_pin.sym} -120 1930 0 0 {name=l208 lab=ladderp1}
C {asap7/res.sym} -120 2050 0 0 {name=R7 value=45.45k}
T {same as R5} -100 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -120 2020 0 0 {name=l209 lab=ladderp1}
C {devices/lab_pin.sym} -120 2080 0 0 {name=l210 lab=ladderp2}
C {asap7/res.sym} 120 1900 0 0 {name=R8 value=90k}
T {same as R4} 140 1890 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 1870 0 0 {name=l211 lab=legp2}
C {devices/lab_pin.sym} 120 1930 0 0 {name=l212 lab=ladderp2}
C {asap7/res.sym} 120 2050 0 0 {name=R9 value=45.45k}
T {same as R5} 140 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 2020 0 0 {name=l213 lab=ladderp2}
C {devices/lab_pin.sym} 120 2080 0 0 {name=l214 lab=ladderp3}
C {asap7/res.sym} 360 1900 0 0 {name=R10 value=90k}
T {same as R4} 380 1890 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 1870 0 0 {name=l215 lab=legp3}
C {devices/lab_pin.sym} 360 1930 0 0 {name=l216 lab=ladderp3}
C {asap7/res.sym} 360 2050 0 0 {name=R11 value=45.45k}
T {same as R5} 380 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 2020 0 0 {name=l217 lab=ladderp3}
C {devices/lab_pin.sym} 360 2080 0 0 {name=l218 lab=ladderp4}
C {asap7/res.sym} 600 1900 0 0 {name=R12 value=90k}
T {same as R4} 620 1890 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 1870 0 0 {name=l219 lab=legp4}
C {devices/lab_pin.sym} 600 1930 0 0 {name=l220 lab=ladderp4}
C {asap7/res.sym} 600 2050 0 0 {name=R13 value=45.45k}
T {same as R5} 620 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 2020 0 0 {name=l221 lab=ladderp4}
C {devices/lab_pin.sym} 600 2080 0 0 {name=l222 lab=ladderp5}
C {asap7/res.sym} 840 1900 0 0 {name=R14 value=90k}
T {same as R4} 860 1890 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 840 1870 0 0 {name=l223 lab=legp5}
C {devices/lab_pin.sym} 840 1930 0 0 {name=l224 lab=ladderp5}
C {asap7/res.sym} 840 2050 0 0 {name=R15 value=45.45k}
T {same as R5} 860 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 840 2020 0 0 {name=l225 lab=ladderp5}
C {devices/lab_pin.sym} 840 2080 0 0 {name=l226 lab=gatep}
C {asap7/res.sym} 1080 1900 0 0 {name=R16 value=90k}
T {same as R4} 1100 1890 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 1870 0 0 {name=l227 lab=legp6}
C {devices/lab_pin.sym} 1080 1930 0 0 {name=l228 lab=gatep}
T {r-2r ladder into gaten, complement bits} -640 2210 0 0 0.25 0.25 {}
C {asap7/res.sym} -600 2300 0 0 {name=R17 value=90k}
T {same as R3} -580 2290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -600 2270 0 0 {name=l229 lab=endn}
C {devices/lab_pin.sym} -600 2330 0 0 {name=l230 lab=laddern0}
C {asap7/res.sym} -360 2300 0 0 {name=R18 value=90k}
T {same as R4} -340 2290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -360 2270 0 0 {name=l231 lab=legn0}
C {devices/lab_pin.sym} -360 2330 0 0 {name=l232 lab=laddern0}
C {asap7/res.sym} -360 2450 0 0 {name=R19 value=45.45k}
T {same as R5} -340 2440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -360 2420 0 0 {name=l233 lab=laddern0}
C {devices/lab_pin.sym} -360 2480 0 0 {name=l234 lab=laddern1}
C {asap7/res.sym} -120 2300 0 0 {name=R20 value=90k}
T {same as R4} -100 2290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -120 2270 0 0 {name=l235 lab=legn1}
C {devices/lab_pin.sym} -120 2330 0 0 {name=l236 lab=laddern1}
C {asap7/res.sym} -120 2450 0 0 {name=R21 value=45.45k}
T {same as R5} -100 2440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -120 2420 0 0 {name=l237 lab=laddern1}
C {devices/lab_pin.sym} -120 2480 0 0 {name=l238 lab=laddern2}
C {asap7/res.sym} 120 2300 0 0 {name=R22 value=90k}
T {same as R4} 140 2290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 2270 0 0 {name=l239 lab=legn2}
C {devices/lab_pin.sym} 120 2330 0 0 {name=l240 lab=laddern2}
C {asap7/res.sym} 120 2450 0 0 {name=R23 value=45.45k}
T {same as R5} 140 2440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 2420 0 0 {name=l241 lab=laddern2}
C {devices/lab_pin.sym} 120 2480 0 0 {name=l242 lab=laddern3}
C {asap7/res.sym} 360 2300 0 0 {name=R24 value=90k}
T {same as R4} 380 2290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 2270 0 0 {name=l243 lab=legn3}
C {devices/lab_pin.sym} 360 2330 0 0 {name=l244 lab=laddern3}
C {asap7/res.sym} 360 2450 0 0 {name=R25 value=45.45k}
T {same as R5} 380 2440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 2420 0 0 {name=l245 lab=laddern3}
C {devices/lab_pin.sym} 360 2480 0 0 {name=l246 lab=laddern4}
C {asap7/res.sym} 600 2300 0 0 {name=R26 value=90k}
T {same as R4} 620 2290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 2270 0 0 {name=l247 lab=legn4}
C {devices/lab_pin.sym} 600 2330 0 0 {name=l248 lab=laddern4}
C {asap7/res.sym} 600 2450 0 0 {name=R27 value=45.45k}
T {same as R5} 620 2440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 2420 0 0 {name=l249 lab=laddern4}
C {devices/lab_pin.sym} 600 2480 0 0 {name=l250 lab=laddern5}
C {asap7/res.sym} 840 2300 0 0 {name=R28 value=90k}
T {same as R4} 860 2290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 840 2270 0 0 {name=l251 lab=legn5}
C {devices/lab_pin.sym} 840 2330 0 0 {name=l252 lab=laddern5}
C {asap7/res.sym} 840 2450 0 0 {name=R29 value=45.45k}
T {same as R5} 860 2440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 840 2420 0 0 {name=l253 lab=laddern5}
C {devices/lab_pin.sym} 840 2480 0 0 {name=l254 lab=gaten}
C {asap7/res.sym} 1080 2300 0 0 {name=R30 value=90k}
T {same as R4} 1100 2290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 2270 0 0 {name=l255 lab=legn6}
C {devices/lab_pin.sym} 1080 2330 0 0 {name=l256 lab=gaten}
