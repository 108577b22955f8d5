v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1 rdeg=4.8k cdeg=14f fins=160"}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=inp dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=inn dir=in}
B 5 57.5 -42.5 62.5 -37.5 {name=outp dir=out}
B 5 57.5 -22.5 62.5 -17.5 {name=outn dir=out}
B 5 -62.5 17.5 -57.5 22.5 {name=nbias dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=cal dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=pd dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -20 -5 0 0 0.25 0.25 {}
T {@name} -55 65 0 0 0.2 0.2 {}
T {rdeg=@rdeg cdeg=@cdeg fins=@fins} -5 65 0 0 0.15 0.15 {}
T {inp} -55 -47 0 0 0.15 0.15 {}
T {inn} -55 -27 0 0 0.15 0.15 {}
T {nbias} -55 13 0 0 0.15 0.15 {}
T {cal} -55 23 0 0 0.15 0.15 {}
T {pd} -55 33 0 0 0.15 0.15 {}
T {outp} 28 -47 0 0 0.15 0.15 {}
T {outn} 28 -27 0 0 0.15 0.15 {}
