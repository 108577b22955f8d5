v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -70 -80 70 -80 {}
L 4 70 -80 70 80 {}
L 4 70 80 -70 80 {}
L 4 -70 80 -70 -80 {}
B 5 -72.5 -62.5 -67.5 -57.5 {name=inp dir=in}
B 5 -72.5 -42.5 -67.5 -37.5 {name=inn dir=in}
B 5 67.5 -62.5 72.5 -57.5 {name=outp dir=out}
B 5 67.5 -42.5 72.5 -37.5 {name=outn dir=out}
B 5 -72.5 -22.5 -67.5 -17.5 {name=sump dir=inout}
B 5 -72.5 -2.5 -67.5 2.5 {name=sumn dir=inout}
B 5 -72.5 17.5 -67.5 22.5 {name=nbias dir=in}
B 5 -72.5 37.5 -67.5 42.5 {name=pbias dir=in}
B 5 -72.5 57.5 -67.5 62.5 {name=pd dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -25 -10 0 0 0.25 0.25 {}
T {@name} -65 85 0 0 0.2 0.2 {}
T {inp} -65 -67 0 0 0.15 0.15 {}
T {inn} -65 -47 0 0 0.15 0.15 {}
T {outp} 33 -67 0 0 0.15 0.15 {}
T {outn} 33 -47 0 0 0.15 0.15 {}
T {sump} -65 -27 0 0 0.15 0.15 {}
T {sumn} -65 -7 0 0 0.15 0.15 {}
T {nbias} -65 13 0 0 0.15 0.15 {}
T {pbias} -65 33 0 0 0.15 0.15 {}
T {pd} -65 53 0 0 0.15 0.15 {}
