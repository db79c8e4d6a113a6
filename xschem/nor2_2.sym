v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 -25 -20 {}
L 4 -60 20 -25 20 {}
L 4 -30 -30 -15 -30 {}
L 4 -30 30 -15 30 {}
A 4 -77.5 0 56.18 327.72 64.55 {}
A 4 -21.07 36.79 67.06 33.27 51.54 {}
A 4 -21.07 -36.79 67.06 275.19 51.54 {}
A 4 40 0 5 0 360 {}
L 4 45 0 60 0 {}
L 4 0 -50 0 -27 {}
L 4 0 27 0 50 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=a dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=b dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
T {a} -55 -34 0 0 0.15 0.15 {}
T {b} -55 6 0 0 0.15 0.15 {}
T {@symname} 5 -62 0 0 0.2 0.2 {}
T {@name} 5 42 0 0 0.2 0.2 {}
