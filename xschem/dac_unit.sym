v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -140 -90 140 90 {fill=false}
L 4 -160 -70 -140 -70 {}
B 5 -162.5 -72.5 -157.5 -67.5 {name=vdd dir=inout}
T {vdd} -135 -76 0 0 0.15 0.15 {}
L 4 -160 -50 -140 -50 {}
B 5 -162.5 -52.5 -157.5 -47.5 {name=vss dir=inout}
T {vss} -135 -56 0 0 0.15 0.15 {}
L 4 -160 -30 -140 -30 {}
B 5 -162.5 -32.5 -157.5 -27.5 {name=top dir=inout}
T {top} -135 -36 0 0 0.15 0.15 {}
L 4 -160 -10 -140 -10 {}
B 5 -162.5 -12.5 -157.5 -7.5 {name=vrefp dir=in}
T {vrefp} -135 -16 0 0 0.15 0.15 {}
L 4 -160 10 -140 10 {}
B 5 -162.5 7.5 -157.5 12.5 {name=vrefn dir=in}
T {vrefn} -135 4 0 0 0.15 0.15 {}
L 4 -160 30 -140 30 {}
B 5 -162.5 27.5 -157.5 32.5 {name=vcm dir=in}
T {vcm} -135 24 0 0 0.15 0.15 {}
L 4 -160 50 -140 50 {}
B 5 -162.5 47.5 -157.5 52.5 {name=hi dir=in}
T {hi} -135 44 0 0 0.15 0.15 {}
L 4 -160 70 -140 70 {}
B 5 -162.5 67.5 -157.5 72.5 {name=lo dir=in}
T {lo} -135 64 0 0 0.15 0.15 {}
T {@symname} -135 -110 0 0 0.2 0.2 {}
T {@name} -135 95 0 0 0.2 0.2 {}
