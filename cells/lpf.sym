v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -70 -30 70 -30 {}
L 4 70 -30 70 30 {}
L 4 70 30 -70 30 {}
L 4 -70 30 -70 -30 {}
B 5 -72.5 -12.5 -67.5 -7.5 {name=inp dir=in}
B 5 -72.5 7.5 -67.5 12.5 {name=inn dir=in}
B 5 67.5 -12.5 72.5 -7.5 {name=outp dir=out}
B 5 67.5 7.5 72.5 12.5 {name=outn dir=out}
B 5 -2.5 27.5 2.5 32.5 {name=vss dir=inout}
T {@symname} -25 -10 0 0 0.25 0.25 {}
T {@name} -65 35 0 0 0.2 0.2 {}
T {inp} -65 -17 0 0 0.15 0.15 {}
T {inn} -65 3 0 0 0.15 0.15 {}
T {outp} 33 -17 0 0 0.15 0.15 {}
T {outn} 33 3 0 0 0.15 0.15 {}
