v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -140 -40 140 40 {fill=false}
L 4 -160 -20 -140 -20 {}
B 5 -162.5 -22.5 -157.5 -17.5 {name=vdd dir=inout}
T {vdd} -135 -26 0 0 0.15 0.15 {}
L 4 -160 0 -140 0 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=vss dir=inout}
T {vss} -135 -6 0 0 0.15 0.15 {}
L 4 -160 20 -140 20 {}
B 5 -162.5 17.5 -157.5 22.5 {name=a dir=in}
T {a} -135 14 0 0 0.15 0.15 {}
L 4 160 -20 140 -20 {}
B 5 157.5 -22.5 162.5 -17.5 {name=y dir=out}
T {y} 135 -26 0 1 0.15 0.15 {}
T {@symname} -135 -60 0 0 0.2 0.2 {}
T {@name} -135 45 0 0 0.2 0.2 {}
