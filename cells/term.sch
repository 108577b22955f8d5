v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {line termination: 2 x 25 ohm to vdd, tap at half the swing} -380 -520 0 0 0.3 0.3 {}
T {vref is the dac when refsel is high and the tracking filter of the tap when it is low} -380 -490 0 0 0.3 0.3 {}
C {devices/iopin.sym} -560 -400 0 0 {name=p1 lab=pad}
C {devices/opin.sym} -560 -360 0 0 {name=p2 lab=tap}
C {devices/opin.sym} -560 -320 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} -560 -280 0 0 {name=p4 lab=vdac}
C {devices/ipin.sym} -560 -240 0 0 {name=p5 lab=refsel}
C {devices/iopin.sym} -560 -200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -560 -160 0 0 {name=p7 lab=vss}
T {termination} -340 -420 0 0 0.25 0.25 {}
C {asap7/res.sym} -300 -340 0 0 {name=R1 value=25}
T {half of the 50 ohm match} -280 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -300 -370 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} -300 -310 0 0 {name=l9 lab=tap}
C {asap7/res.sym} -300 -240 0 0 {name=R2 value=25}
T {tap sits at vdd - 0.1 V in data} -280 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -300 -270 0 0 {name=l10 lab=tap}
C {devices/lab_pin.sym} -300 -210 0 0 {name=l11 lab=pad}
T {tracking filter} -140 -420 0 0 0.25 0.25 {}
C {asap7/res.sym} -100 -340 0 0 {name=R3 value=12.5k}
T {with C1 the first pole, 25 ns at tt} -80 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -100 -370 0 0 {name=l12 lab=tap}
C {devices/lab_pin.sym} -100 -310 0 0 {name=l13 lab=mid}
C {asap7/cap.sym} -100 -240 0 0 {name=C1 value=2p}
T {to vdd, so the filter follows the supply like the tap} -80 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -100 -270 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} -100 -210 0 0 {name=l15 lab=mid}
C {asap7/res.sym} 100 -340 0 0 {name=R4 value=25k}
T {with C3 the second pole, 20 ns at tt} 120 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -370 0 0 {name=l16 lab=mid}
C {devices/lab_pin.sym} 100 -310 0 0 {name=l17 lab=filt}
T {reference select} 300 -420 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 340 -340 0 0 {name=N1 model=pmos_lvt l=20n nfin=2 m=1}
T {2 fins: near vdd the pmos carries the filter} 370 -370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 -370 0 1 {name=l18 lab=filt}
C {devices/lab_pin.sym} 320 -340 0 0 {name=l19 lab=refsel}
C {devices/lab_pin.sym} 360 -310 0 1 {name=l20 lab=vref}
C {devices/lab_pin.sym} 360 -340 0 1 {name=l21 lab=vdd}
C {asap7/nfet.sym} 340 -220 0 0 {name=N2 model=nmos_lvt l=20n nfin=1 m=1}
T {1 fin: little drive at the data level, least leakage} 370 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 -250 0 1 {name=l22 lab=filt}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l23 lab=refselb}
C {devices/lab_pin.sym} 360 -190 0 1 {name=l24 lab=vref}
C {devices/lab_pin.sym} 360 -220 0 1 {name=l25 lab=vss}
C {asap7/pfet.sym} 640 -340 0 0 {name=N3 model=pmos_lvt l=20n nfin=8 m=1}
T {8 fins: small against the dac's output resistance} 670 -370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 -370 0 1 {name=l26 lab=vdac}
C {devices/lab_pin.sym} 620 -340 0 0 {name=l27 lab=refselb}
C {devices/lab_pin.sym} 660 -310 0 1 {name=l28 lab=vref}
C {devices/lab_pin.sym} 660 -340 0 1 {name=l29 lab=vdd}
C {asap7/nfet.sym} 640 -220 0 0 {name=N4 model=nmos_lvt l=20n nfin=2 m=1}
T {2 fins: helps only at the low end} 670 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 -250 0 1 {name=l30 lab=vdac}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l31 lab=refsel}
C {devices/lab_pin.sym} 660 -190 0 1 {name=l32 lab=vref}
C {devices/lab_pin.sym} 660 -220 0 1 {name=l33 lab=vss}
C {asap7/pfet.sym} 340 -60 0 0 {name=N5 model=pmos_rvt l=20n nfin=1 m=1}
T {minimum inverter, static} 370 -90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 -90 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l35 lab=refsel}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l36 lab=refselb}
C {devices/lab_pin.sym} 360 -60 0 1 {name=l37 lab=vdd}
C {asap7/nfet.sym} 340 60 0 0 {name=N6 model=nmos_rvt l=20n nfin=1 m=1}
T {same as N5} 370 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 30 0 1 {name=l38 lab=refselb}
C {devices/lab_pin.sym} 320 60 0 0 {name=l39 lab=refsel}
C {devices/lab_pin.sym} 360 90 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 360 60 0 1 {name=l41 lab=vss}
C {asap7/cap.sym} 640 -40 0 0 {name=C3 value=0.8p}
T {holds the sdc gate kickback under the ripple target, and the dac still settles in 20 ns} 660 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 640 -70 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 640 -10 0 0 {name=l43 lab=vref}
