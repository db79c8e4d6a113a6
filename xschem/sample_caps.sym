v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -140 -100 140 100 {fill=false}
L 4 -160 -80 -140 -80 {}
B 5 -162.5 -82.5 -157.5 -77.5 {name=vdd dir=inout}
T {vdd} -135 -86 0 0 0.15 0.15 {}
L 4 -160 -60 -140 -60 {}
B 5 -162.5 -62.5 -157.5 -57.5 {name=vss dir=inout}
T {vss} -135 -66 0 0 0.15 0.15 {}
L 4 -160 -40 -140 -40 {}
B 5 -162.5 -42.5 -157.5 -37.5 {name=botp dir=inout}
T {botp} -135 -46 0 0 0.15 0.15 {}
L 4 -160 -20 -140 -20 {}
B 5 -162.5 -22.5 -157.5 -17.5 {name=botn dir=inout}
T {botn} -135 -26 0 0 0.15 0.15 {}
L 4 -160 0 -140 0 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=topp dir=inout}
T {topp} -135 -6 0 0 0.15 0.15 {}
L 4 -160 20 -140 20 {}
B 5 -162.5 17.5 -157.5 22.5 {name=topn dir=inout}
T {topn} -135 14 0 0 0.15 0.15 {}
L 4 -160 40 -140 40 {}
B 5 -162.5 37.5 -157.5 42.5 {name=vcm dir=inout}
T {vcm} -135 34 0 0 0.15 0.15 {}
L 4 -160 60 -140 60 {}
B 5 -162.5 57.5 -157.5 62.5 {name=phicm dir=in}
T {phicm} -135 54 0 0 0.15 0.15 {}
L 4 -160 80 -140 80 {}
B 5 -162.5 77.5 -157.5 82.5 {name=phicmb dir=in}
T {phicmb} -135 74 0 0 0.15 0.15 {}
T {@symname} -135 -120 0 0 0.2 0.2 {}
T {@name} -135 105 0 0 0.2 0.2 {}
