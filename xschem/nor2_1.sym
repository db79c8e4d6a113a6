v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -140 -50 140 50 {fill=false}
L 4 -160 -30 -140 -30 {}
B 5 -162.5 -32.5 -157.5 -27.5 {name=vdd dir=inout}
T {vdd} -135 -36 0 0 0.15 0.15 {}
L 4 -160 -10 -140 -10 {}
B 5 -162.5 -12.5 -157.5 -7.5 {name=vss dir=inout}
T {vss} -135 -16 0 0 0.15 0.15 {}
L 4 -160 10 -140 10 {}
B 5 -162.5 7.5 -157.5 12.5 {name=a dir=in}
T {a} -135 4 0 0 0.15 0.15 {}
L 4 -160 30 -140 30 {}
B 5 -162.5 27.5 -157.5 32.5 {name=b dir=in}
T {b} -135 24 0 0 0.15 0.15 {}
L 4 160 -30 140 -30 {}
B 5 157.5 -32.5 162.5 -27.5 {name=y dir=out}
T {y} 135 -36 0 1 0.15 0.15 {}
T {@symname} -135 -70 0 0 0.2 0.2 {}
T {@name} -135 55 0 0 0.2 0.2 {}
