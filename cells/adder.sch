v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {degenerated main transconductor, load resistors and pmos bleed} -380 -420 0 0 0.3 0.3 {}
T {the bleed supplies the vga current, which does not change with the code; sump and sumn are the bleed outputs} -380 -390 0 0 0.3 0.3 {}
C {devices/ipin.sym} -560 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -560 -260 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -560 -220 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -560 -180 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -560 -140 0 0 {name=p5 lab=sump}
C {devices/iopin.sym} -560 -100 0 0 {name=p6 lab=sumn}
C {devices/ipin.sym} -560 -60 0 0 {name=p7 lab=nbias}
C {devices/ipin.sym} -560 -20 0 0 {name=p8 lab=pbias}
C {devices/ipin.sym} -560 20 0 0 {name=p9 lab=pd}
C {devices/iopin.sym} -560 60 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -560 100 0 0 {name=p11 lab=vss}
C {asap7/nfet.sym} -300 -260 0 0 {name=N1 model=nmos_lvt l=20n nfin=6 m=2}
T {lvt, 12 fins at 8.6 uA: its vgs leaves 0.17 V for the tail at the sdc's 0.55 V common mode} -270 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 -290 0 1 {name=l1 lab=outp}
C {devices/lab_pin.sym} -320 -260 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} -280 -230 0 1 {name=l3 lab=s1}
C {devices/lab_pin.sym} -280 -260 0 1 {name=l4 lab=vss}
C {asap7/nfet.sym} 30 -260 0 0 {name=N2 model=nmos_lvt l=20n nfin=6 m=2}
T {matches the other input device} 60 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 50 -290 0 1 {name=l5 lab=outn}
C {devices/lab_pin.sym} 10 -260 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 50 -230 0 1 {name=l7 lab=s2}
C {devices/lab_pin.sym} 50 -260 0 1 {name=l8 lab=vss}
C {asap7/nfet.sym} 360 -260 0 0 {name=N3 model=nmos_slvt l=20n nfin=5 m=2}
T {104 uA a side from nbias, five times the signal current of a 0.25 V input} 390 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -290 0 1 {name=l9 lab=s1}
C {devices/lab_pin.sym} 340 -260 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 380 -230 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 380 -260 0 1 {name=l12 lab=vss}
C {asap7/nfet.sym} 690 -260 0 0 {name=N4 model=nmos_slvt l=20n nfin=5 m=2}
T {matches the other tail} 720 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 710 -290 0 1 {name=l13 lab=s2}
C {devices/lab_pin.sym} 670 -260 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 710 -230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 710 -260 0 1 {name=l16 lab=vss}
C {asap7/res.sym} -300 -110 0 0 {name=R1 value=9.1k}
T {9.1k sets the main gain against the vga steps (best code near 4 at tt) and keeps 0.25 V inputs linear} -280 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -300 -140 0 0 {name=l17 lab=s1}
C {devices/lab_pin.sym} -300 -80 0 0 {name=l18 lab=s2}
C {asap7/nfet.sym} 30 -110 0 0 {name=N5 model=nmos_slvt l=20n nfin=8 m=1}
T {gate load that cscale does not scale, like the vga input: holds the lpf pole on the hpf poles at every corner} 60 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 50 -140 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 10 -110 0 0 {name=l20 lab=inp}
C {devices/lab_pin.sym} 50 -80 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 50 -110 0 1 {name=l22 lab=vss}
C {asap7/nfet.sym} 360 -110 0 0 {name=N6 model=nmos_slvt l=20n nfin=8 m=1}
T {matches the other gate load} 390 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -140 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 340 -110 0 0 {name=l24 lab=inn}
C {devices/lab_pin.sym} 380 -80 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 380 -110 0 1 {name=l26 lab=vss}
C {asap7/res.sym} 690 -110 0 0 {name=R2 value=5.1k}
T {5.1k carries 45 uA: output common mode near 0.47 V} 710 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 690 -140 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 690 -80 0 0 {name=l28 lab=outp}
C {asap7/res.sym} -300 40 0 0 {name=R3 value=5.1k}
T {matches R2} -280 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -300 10 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -300 70 0 0 {name=l30 lab=outn}
C {asap7/pfet.sym} 30 40 0 0 {name=N7 model=pmos_slvt l=20n nfin=6 m=1}
T {6 fins at 12.7 uA, four a side: 291 uA for the vga and most of the main current; four devices average their mismatch} 60 10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 50 10 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 10 40 0 0 {name=l32 lab=pbias}
C {devices/lab_pin.sym} 50 70 0 1 {name=l33 lab=sump}
C {devices/lab_pin.sym} 50 40 0 1 {name=l34 lab=vdd}
C {asap7/pfet.sym} 360 40 0 0 {name=N8 model=pmos_slvt l=20n nfin=6 m=1}
T {matches the first bleed device} 390 10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 10 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 340 40 0 0 {name=l36 lab=pbias}
C {devices/lab_pin.sym} 380 70 0 1 {name=l37 lab=sump}
C {devices/lab_pin.sym} 380 40 0 1 {name=l38 lab=vdd}
C {asap7/pfet.sym} 690 40 0 0 {name=N9 model=pmos_slvt l=20n nfin=6 m=1}
T {matches the first bleed device} 720 10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 710 10 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 670 40 0 0 {name=l40 lab=pbias}
C {devices/lab_pin.sym} 710 70 0 1 {name=l41 lab=sump}
C {devices/lab_pin.sym} 710 40 0 1 {name=l42 lab=vdd}
C {asap7/pfet.sym} -300 190 0 0 {name=N10 model=pmos_slvt l=20n nfin=5 m=1}
T {one fin less than the others: sets the output common mode} -270 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 160 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} -320 190 0 0 {name=l44 lab=pbias}
C {devices/lab_pin.sym} -280 220 0 1 {name=l45 lab=sump}
C {devices/lab_pin.sym} -280 190 0 1 {name=l46 lab=vdd}
C {asap7/pfet.sym} 30 190 0 0 {name=N11 model=pmos_slvt l=20n nfin=6 m=1}
T {matches the first bleed device} 60 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 50 160 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 10 190 0 0 {name=l48 lab=pbias}
C {devices/lab_pin.sym} 50 220 0 1 {name=l49 lab=sumn}
C {devices/lab_pin.sym} 50 190 0 1 {name=l50 lab=vdd}
C {asap7/pfet.sym} 360 190 0 0 {name=N12 model=pmos_slvt l=20n nfin=6 m=1}
T {matches the first bleed device} 390 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 160 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 340 190 0 0 {name=l52 lab=pbias}
C {devices/lab_pin.sym} 380 220 0 1 {name=l53 lab=sumn}
C {devices/lab_pin.sym} 380 190 0 1 {name=l54 lab=vdd}
C {asap7/pfet.sym} 690 190 0 0 {name=N13 model=pmos_slvt l=20n nfin=6 m=1}
T {matches the first bleed device} 720 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 710 160 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 670 190 0 0 {name=l56 lab=pbias}
C {devices/lab_pin.sym} 710 220 0 1 {name=l57 lab=sumn}
C {devices/lab_pin.sym} 710 190 0 1 {name=l58 lab=vdd}
C {asap7/pfet.sym} -300 340 0 0 {name=N14 model=pmos_slvt l=20n nfin=5 m=1}
T {one fin less than the others: sets the output common mode} -270 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 310 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} -320 340 0 0 {name=l60 lab=pbias}
C {devices/lab_pin.sym} -280 370 0 1 {name=l61 lab=sumn}
C {devices/lab_pin.sym} -280 340 0 1 {name=l62 lab=vdd}
C {asap7/nfet.sym} 30 340 0 0 {name=N15 model=nmos_rvt l=20n nfin=1 m=1}
T {pulls nbias low in idle, one rvt fin for least leakage} 60 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 50 310 0 1 {name=l63 lab=nbias}
C {devices/lab_pin.sym} 10 340 0 0 {name=l64 lab=pd}
C {devices/lab_pin.sym} 50 370 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 50 340 0 1 {name=l66 lab=vss}
C {asap7/pfet.sym} 360 340 0 0 {name=N16 model=pmos_rvt l=20n nfin=1 m=1}
T {pulls pbias to vdd in idle, so the bleed is off} 390 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 310 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 340 340 0 0 {name=l68 lab=pdb}
C {devices/lab_pin.sym} 380 370 0 1 {name=l69 lab=pbias}
C {devices/lab_pin.sym} 380 340 0 1 {name=l70 lab=vdd}
C {asap7/pfet.sym} 690 340 0 0 {name=N17 model=pmos_lvt l=20n nfin=1 m=1}
T {pd inverter, one fin: drives one gate} 720 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 710 310 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 670 340 0 0 {name=l72 lab=pd}
C {devices/lab_pin.sym} 710 370 0 1 {name=l73 lab=pdb}
C {devices/lab_pin.sym} 710 340 0 1 {name=l74 lab=vdd}
C {asap7/nfet.sym} -300 490 0 0 {name=N18 model=nmos_lvt l=20n nfin=1 m=1}
T {one fin} -270 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 460 0 1 {name=l75 lab=pdb}
C {devices/lab_pin.sym} -320 490 0 0 {name=l76 lab=pd}
C {devices/lab_pin.sym} -280 520 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} -280 490 0 1 {name=l78 lab=vss}
