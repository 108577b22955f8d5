v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {positive-edge static master-slave flip-flop with transmission-gate latches} -380 -420 0 0 0.3 0.3 {}
T {lvt throughout for margin at ss, where the first demux level has a 62.5 ps window} -380 -390 0 0 0.3 0.3 {}
C {devices/ipin.sym} -560 -300 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -560 -260 0 0 {name=p2 lab=clk}
C {devices/opin.sym} -560 -220 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -560 -180 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -560 -140 0 0 {name=p5 lab=vss}
C {asap7/pfet.sym} -300 -260 0 0 {name=N1 model=pmos_lvt l=20n nfin=2 m=1}
T {clock inverter, two fins keep the clock pin light} -240 -305 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 -290 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -320 -260 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} -280 -230 0 1 {name=l3 lab=cn}
C {devices/lab_pin.sym} -280 -260 0 1 {name=l4 lab=vdd}
C {asap7/nfet.sym} -300 -140 0 0 {name=N2 model=nmos_lvt l=20n nfin=2 m=1}
T {matched to N1} -240 -185 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 -170 0 1 {name=l5 lab=cn}
C {devices/lab_pin.sym} -320 -140 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} -280 -110 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -280 -140 0 1 {name=l8 lab=vss}
C {asap7/pfet.sym} -300 -20 0 0 {name=N3 model=pmos_lvt l=20n nfin=2 m=1}
T {second clock phase, two fins drive four gates} -240 -65 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 -50 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -320 -20 0 0 {name=l10 lab=cn}
C {devices/lab_pin.sym} -280 10 0 1 {name=l11 lab=cp}
C {devices/lab_pin.sym} -280 -20 0 1 {name=l12 lab=vdd}
C {asap7/nfet.sym} -300 100 0 0 {name=N4 model=nmos_lvt l=20n nfin=2 m=1}
T {matched to N3} -240 55 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 70 0 1 {name=l13 lab=cp}
C {devices/lab_pin.sym} -320 100 0 0 {name=l14 lab=cn}
C {devices/lab_pin.sym} -280 130 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -280 100 0 1 {name=l16 lab=vss}
C {asap7/pfet.sym} -300 220 0 0 {name=N5 model=pmos_lvt l=20n nfin=2 m=1}
T {input inverter keeps the master off the d net} -240 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 190 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -320 220 0 0 {name=l18 lab=d}
C {devices/lab_pin.sym} -280 250 0 1 {name=l19 lab=di}
C {devices/lab_pin.sym} -280 220 0 1 {name=l20 lab=vdd}
C {asap7/nfet.sym} -300 340 0 0 {name=N6 model=nmos_lvt l=20n nfin=2 m=1}
T {matched to N5} -240 295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 310 0 1 {name=l21 lab=di}
C {devices/lab_pin.sym} -320 340 0 0 {name=l22 lab=d}
C {devices/lab_pin.sym} -280 370 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} -280 340 0 1 {name=l24 lab=vss}
C {asap7/nfet.sym} -300 460 0 0 {name=N7 model=nmos_lvt l=20n nfin=2 m=1}
T {master gate, open while clk is low, two fins for setup} -240 415 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 430 0 1 {name=l25 lab=m}
C {devices/lab_pin.sym} -320 460 0 0 {name=l26 lab=cn}
C {devices/lab_pin.sym} -280 490 0 1 {name=l27 lab=di}
C {devices/lab_pin.sym} -280 460 0 1 {name=l28 lab=vss}
C {asap7/pfet.sym} -300 580 0 0 {name=N8 model=pmos_lvt l=20n nfin=2 m=1}
T {passes the high level at full swing} -240 535 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 550 0 1 {name=l29 lab=di}
C {devices/lab_pin.sym} -320 580 0 0 {name=l30 lab=cp}
C {devices/lab_pin.sym} -280 610 0 1 {name=l31 lab=m}
C {devices/lab_pin.sym} -280 580 0 1 {name=l32 lab=vdd}
C {asap7/pfet.sym} 100 -260 0 0 {name=N9 model=pmos_lvt l=20n nfin=2 m=1}
T {master inverter, two fins drive the slave gate} 160 -305 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -290 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 80 -260 0 0 {name=l34 lab=m}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l35 lab=mb}
C {devices/lab_pin.sym} 120 -260 0 1 {name=l36 lab=vdd}
C {asap7/nfet.sym} 100 -140 0 0 {name=N10 model=nmos_lvt l=20n nfin=2 m=1}
T {matched to N9} 160 -185 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l37 lab=mb}
C {devices/lab_pin.sym} 80 -140 0 0 {name=l38 lab=m}
C {devices/lab_pin.sym} 120 -110 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 120 -140 0 1 {name=l40 lab=vss}
C {asap7/pfet.sym} 100 -20 0 0 {name=N11 model=pmos_lvt l=20n nfin=1 m=1}
T {master feedback, one fin only holds the node} 160 -65 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 80 -20 0 0 {name=l42 lab=mb}
C {devices/lab_pin.sym} 120 10 0 1 {name=l43 lab=mf}
C {devices/lab_pin.sym} 120 -20 0 1 {name=l44 lab=vdd}
C {asap7/nfet.sym} 100 100 0 0 {name=N12 model=nmos_lvt l=20n nfin=1 m=1}
T {matched to N11} 160 55 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 70 0 1 {name=l45 lab=mf}
C {devices/lab_pin.sym} 80 100 0 0 {name=l46 lab=mb}
C {devices/lab_pin.sym} 120 130 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 120 100 0 1 {name=l48 lab=vss}
C {asap7/nfet.sym} 100 220 0 0 {name=N13 model=nmos_lvt l=20n nfin=1 m=1}
T {one fin, open only while clk is high, so no fight on writes} 160 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 190 0 1 {name=l49 lab=m}
C {devices/lab_pin.sym} 80 220 0 0 {name=l50 lab=cp}
C {devices/lab_pin.sym} 120 250 0 1 {name=l51 lab=mf}
C {devices/lab_pin.sym} 120 220 0 1 {name=l52 lab=vss}
C {asap7/pfet.sym} 100 340 0 0 {name=N14 model=pmos_lvt l=20n nfin=1 m=1}
T {matched to N13} 160 295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 310 0 1 {name=l53 lab=mf}
C {devices/lab_pin.sym} 80 340 0 0 {name=l54 lab=cn}
C {devices/lab_pin.sym} 120 370 0 1 {name=l55 lab=m}
C {devices/lab_pin.sym} 120 340 0 1 {name=l56 lab=vdd}
C {asap7/nfet.sym} 100 460 0 0 {name=N15 model=nmos_lvt l=20n nfin=2 m=1}
T {slave gate, open while clk is high, two fins for clock-to-q} 160 415 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 430 0 1 {name=l57 lab=s}
C {devices/lab_pin.sym} 80 460 0 0 {name=l58 lab=cp}
C {devices/lab_pin.sym} 120 490 0 1 {name=l59 lab=mb}
C {devices/lab_pin.sym} 120 460 0 1 {name=l60 lab=vss}
C {asap7/pfet.sym} 100 580 0 0 {name=N16 model=pmos_lvt l=20n nfin=2 m=1}
T {passes the high level at full swing} 160 535 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 550 0 1 {name=l61 lab=mb}
C {devices/lab_pin.sym} 80 580 0 0 {name=l62 lab=cn}
C {devices/lab_pin.sym} 120 610 0 1 {name=l63 lab=s}
C {devices/lab_pin.sym} 120 580 0 1 {name=l64 lab=vdd}
C {asap7/pfet.sym} 500 -260 0 0 {name=N17 model=pmos_lvt l=20n nfin=2 m=1}
T {slave inverter, two fins drive the output stage} 560 -305 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -290 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 480 -260 0 0 {name=l66 lab=s}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l67 lab=sb}
C {devices/lab_pin.sym} 520 -260 0 1 {name=l68 lab=vdd}
C {asap7/nfet.sym} 500 -140 0 0 {name=N18 model=nmos_lvt l=20n nfin=2 m=1}
T {matched to N17} 560 -185 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l69 lab=sb}
C {devices/lab_pin.sym} 480 -140 0 0 {name=l70 lab=s}
C {devices/lab_pin.sym} 520 -110 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 520 -140 0 1 {name=l72 lab=vss}
C {asap7/pfet.sym} 500 -20 0 0 {name=N19 model=pmos_lvt l=20n nfin=1 m=1}
T {slave feedback, one fin only holds the node} 560 -65 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 480 -20 0 0 {name=l74 lab=sb}
C {devices/lab_pin.sym} 520 10 0 1 {name=l75 lab=sf}
C {devices/lab_pin.sym} 520 -20 0 1 {name=l76 lab=vdd}
C {asap7/nfet.sym} 500 100 0 0 {name=N20 model=nmos_lvt l=20n nfin=1 m=1}
T {matched to N19} 560 55 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 70 0 1 {name=l77 lab=sf}
C {devices/lab_pin.sym} 480 100 0 0 {name=l78 lab=sb}
C {devices/lab_pin.sym} 520 130 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 520 100 0 1 {name=l80 lab=vss}
C {asap7/nfet.sym} 500 220 0 0 {name=N21 model=nmos_lvt l=20n nfin=1 m=1}
T {one fin, open only while clk is low, so no fight on writes} 560 175 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 190 0 1 {name=l81 lab=s}
C {devices/lab_pin.sym} 480 220 0 0 {name=l82 lab=cn}
C {devices/lab_pin.sym} 520 250 0 1 {name=l83 lab=sf}
C {devices/lab_pin.sym} 520 220 0 1 {name=l84 lab=vss}
C {asap7/pfet.sym} 500 340 0 0 {name=N22 model=pmos_lvt l=20n nfin=1 m=1}
T {matched to N21} 560 295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 310 0 1 {name=l85 lab=sf}
C {devices/lab_pin.sym} 480 340 0 0 {name=l86 lab=cp}
C {devices/lab_pin.sym} 520 370 0 1 {name=l87 lab=s}
C {devices/lab_pin.sym} 520 340 0 1 {name=l88 lab=vdd}
C {asap7/pfet.sym} 500 460 0 0 {name=N23 model=pmos_lvt l=20n nfin=3 m=1}
T {output inverter, three fins for two flip-flops and route} 560 415 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 430 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 480 460 0 0 {name=l90 lab=sb}
C {devices/lab_pin.sym} 520 490 0 1 {name=l91 lab=q}
C {devices/lab_pin.sym} 520 460 0 1 {name=l92 lab=vdd}
C {asap7/nfet.sym} 500 580 0 0 {name=N24 model=nmos_lvt l=20n nfin=3 m=1}
T {matched to N23} 560 535 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 550 0 1 {name=l93 lab=q}
C {devices/lab_pin.sym} 480 580 0 0 {name=l94 lab=sb}
C {devices/lab_pin.sym} 520 610 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 520 580 0 1 {name=l96 lab=vss}
