v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -40 40 40 {fill=false}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=d dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=en dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=enb dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=q dir=out}
B 5 57.5 17.5 62.5 22.5 {name=qb dir=out}
T {d} -35 -26 0 0 0.15 0.15 {}
T {en} -35 -6 0 0 0.15 0.15 {}
T {enb} -35 14 0 0 0.15 0.15 {}
T {q} 35 -26 0 1 0.15 0.15 {}
T {qb} 35 14 0 1 0.15 0.15 {}
T {@symname} 5 -72 0 0 0.2 0.2 {}
T {@name} 5 62 0 0 0.2 0.2 {}
