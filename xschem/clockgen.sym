v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -140 -150 140 150 {fill=false}
L 4 -160 -130 -140 -130 {}
B 5 -162.5 -132.5 -157.5 -127.5 {name=vdd dir=inout}
T {vdd} -135 -136 0 0 0.15 0.15 {}
L 4 -160 -110 -140 -110 {}
B 5 -162.5 -112.5 -157.5 -107.5 {name=vss dir=inout}
T {vss} -135 -116 0 0 0.15 0.15 {}
L 4 -160 -90 -140 -90 {}
B 5 -162.5 -92.5 -157.5 -87.5 {name=clk dir=in}
T {clk} -135 -96 0 0 0.15 0.15 {}
L 4 -160 -70 -140 -70 {}
B 5 -162.5 -72.5 -157.5 -67.5 {name=cal dir=in}
T {cal} -135 -76 0 0 0.15 0.15 {}
L 4 160 -130 140 -130 {}
B 5 157.5 -132.5 162.5 -127.5 {name=phi1 dir=out}
T {phi1} 135 -136 0 1 0.15 0.15 {}
L 4 160 -110 140 -110 {}
B 5 157.5 -112.5 162.5 -107.5 {name=phi1b dir=out}
T {phi1b} 135 -116 0 1 0.15 0.15 {}
L 4 160 -90 140 -90 {}
B 5 157.5 -92.5 162.5 -87.5 {name=phi1e dir=out}
T {phi1e} 135 -96 0 1 0.15 0.15 {}
L 4 160 -70 140 -70 {}
B 5 157.5 -72.5 162.5 -67.5 {name=phi1eb dir=out}
T {phi1eb} 135 -76 0 1 0.15 0.15 {}
L 4 160 -50 140 -50 {}
B 5 157.5 -52.5 162.5 -47.5 {name=phi2 dir=out}
T {phi2} 135 -56 0 1 0.15 0.15 {}
L 4 160 -30 140 -30 {}
B 5 157.5 -32.5 162.5 -27.5 {name=phi2b dir=out}
T {phi2b} 135 -36 0 1 0.15 0.15 {}
L 4 160 -10 140 -10 {}
B 5 157.5 -12.5 162.5 -7.5 {name=phi2e dir=out}
T {phi2e} 135 -16 0 1 0.15 0.15 {}
L 4 160 10 140 10 {}
B 5 157.5 7.5 162.5 12.5 {name=phi2eb dir=out}
T {phi2eb} 135 4 0 1 0.15 0.15 {}
L 4 160 30 140 30 {}
B 5 157.5 27.5 162.5 32.5 {name=phis dir=out}
T {phis} 135 24 0 1 0.15 0.15 {}
L 4 160 50 140 50 {}
B 5 157.5 47.5 162.5 52.5 {name=phisb dir=out}
T {phisb} 135 44 0 1 0.15 0.15 {}
L 4 160 70 140 70 {}
B 5 157.5 67.5 162.5 72.5 {name=phicm dir=out}
T {phicm} 135 64 0 1 0.15 0.15 {}
L 4 160 90 140 90 {}
B 5 157.5 87.5 162.5 92.5 {name=phicmb dir=out}
T {phicmb} 135 84 0 1 0.15 0.15 {}
L 4 160 110 140 110 {}
B 5 157.5 107.5 162.5 112.5 {name=c9 dir=out}
T {c9} 135 104 0 1 0.15 0.15 {}
L 4 160 130 140 130 {}
B 5 157.5 127.5 162.5 132.5 {name=c17 dir=out}
T {c17} 135 124 0 1 0.15 0.15 {}
T {@symname} -135 -170 0 0 0.2 0.2 {}
T {@name} -135 155 0 0 0.2 0.2 {}
