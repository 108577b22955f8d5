v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=r5 dir=in}
B 5 -62.5 -42.5 -57.5 -37.5 {name=r4 dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=r3 dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=r2 dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=r1 dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=r0 dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=vdac dir=out}
B 5 -62.5 57.5 -57.5 62.5 {name=pd dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -25 -10 0 0 0.25 0.25 {}
T {@name} -55 85 0 0 0.2 0.2 {}
T {r5} -55 -67 0 0 0.15 0.15 {}
T {r4} -55 -47 0 0 0.15 0.15 {}
T {r3} -55 -27 0 0 0.15 0.15 {}
T {r2} -55 -7 0 0 0.15 0.15 {}
T {r1} -55 13 0 0 0.15 0.15 {}
T {r0} -55 33 0 0 0.15 0.15 {}
T {pd} -55 53 0 0 0.15 0.15 {}
T {vdac} 30 -7 0 0 0.15 0.15 {}
