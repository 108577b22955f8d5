v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1 rshunt=1.89k"}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 70 -40 70 40 {}
L 4 70 40 -70 40 {}
L 4 -70 40 -70 -40 {}
B 5 -72.5 -22.5 -67.5 -17.5 {name=inp dir=in}
B 5 -72.5 -2.5 -67.5 2.5 {name=inn dir=in}
B 5 67.5 -22.5 72.5 -17.5 {name=outp dir=out}
B 5 67.5 -2.5 72.5 2.5 {name=outn dir=out}
B 5 -72.5 17.5 -67.5 22.5 {name=vcm dir=in}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@symname} -25 -10 0 0 0.25 0.25 {}
T {@name} -65 45 0 0 0.2 0.2 {}
T {inp} -65 -27 0 0 0.15 0.15 {}
T {inn} -65 -7 0 0 0.15 0.15 {}
T {outp} 33 -27 0 0 0.15 0.15 {}
T {outn} 33 -7 0 0 0.15 0.15 {}
T {vcm} -65 13 0 0 0.15 0.15 {}
