v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=iref dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=pd dir=in}
B 5 57.5 -42.5 62.5 -37.5 {name=nbias dir=out}
B 5 57.5 -2.5 62.5 2.5 {name=pbias dir=out}
B 5 57.5 37.5 62.5 42.5 {name=vcm dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {@symname} -25 -10 0 0 0.25 0.25 {}
T {@name} -55 75 0 0 0.2 0.2 {}
T {iref} -55 -27 0 0 0.15 0.15 {}
T {pd} -55 13 0 0 0.15 0.15 {}
T {nbias} 15 -47 0 0 0.15 0.15 {}
T {pbias} 15 -7 0 0 0.15 0.15 {}
T {vcm} 31 33 0 0 0.15 0.15 {}
