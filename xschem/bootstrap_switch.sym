v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -140 -60 140 60 {fill=false}
L 4 -160 -40 -140 -40 {}
B 5 -162.5 -42.5 -157.5 -37.5 {name=vdd dir=inout}
T {vdd} -135 -46 0 0 0.15 0.15 {}
L 4 -160 -20 -140 -20 {}
B 5 -162.5 -22.5 -157.5 -17.5 {name=vss dir=inout}
T {vss} -135 -26 0 0 0.15 0.15 {}
L 4 -160 0 -140 0 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=phis dir=in}
T {phis} -135 -6 0 0 0.15 0.15 {}
L 4 -160 20 -140 20 {}
B 5 -162.5 17.5 -157.5 22.5 {name=phisb dir=in}
T {phisb} -135 14 0 0 0.15 0.15 {}
L 4 -160 40 -140 40 {}
B 5 -162.5 37.5 -157.5 42.5 {name=vin dir=in}
T {vin} -135 34 0 0 0.15 0.15 {}
L 4 160 -40 140 -40 {}
B 5 157.5 -42.5 162.5 -37.5 {name=vout dir=out}
T {vout} 135 -46 0 1 0.15 0.15 {}
T {@symname} -135 -80 0 0 0.2 0.2 {}
T {@name} -135 65 0 0 0.2 0.2 {}
