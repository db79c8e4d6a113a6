v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -140 -160 140 200 {}
L 4 -160 -140 -140 -140 {}
B 5 -162.5 -142.5 -157.5 -137.5 {name=vdd dir=inout}
T {vdd} -135 -146 0 0 0.15 0.15 {}
L 4 -160 -120 -140 -120 {}
B 5 -162.5 -122.5 -157.5 -117.5 {name=vss dir=inout}
T {vss} -135 -126 0 0 0.15 0.15 {}
L 4 -160 -100 -140 -100 {}
B 5 -162.5 -102.5 -157.5 -97.5 {name=vcm dir=in}
T {vcm} -135 -106 0 0 0.15 0.15 {}
L 4 -160 -80 -140 -80 {}
B 5 -162.5 -82.5 -157.5 -77.5 {name=vbp dir=in}
T {vbp} -135 -86 0 0 0.15 0.15 {}
L 4 -160 -60 -140 -60 {}
B 5 -162.5 -62.5 -157.5 -57.5 {name=outp dir=in}
T {outp} -135 -66 0 0 0.15 0.15 {}
L 4 -160 -40 -140 -40 {}
B 5 -162.5 -42.5 -157.5 -37.5 {name=outn dir=in}
T {outn} -135 -46 0 0 0.15 0.15 {}
L 4 -160 -20 -140 -20 {}
B 5 -162.5 -22.5 -157.5 -17.5 {name=cmc dir=inout}
T {cmc} -135 -26 0 0 0.15 0.15 {}
L 4 -160 0 -140 0 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=rp1 dir=inout}
T {rp1} -135 -6 0 0 0.15 0.15 {}
L 4 -160 20 -140 20 {}
B 5 -162.5 17.5 -157.5 22.5 {name=rp2 dir=inout}
T {rp2} -135 14 0 0 0.15 0.15 {}
L 4 -160 40 -140 40 {}
B 5 -162.5 37.5 -157.5 42.5 {name=rn1 dir=inout}
T {rn1} -135 34 0 0 0.15 0.15 {}
L 4 -160 60 -140 60 {}
B 5 -162.5 57.5 -157.5 62.5 {name=rn2 dir=inout}
T {rn2} -135 54 0 0 0.15 0.15 {}
L 4 160 -140 140 -140 {}
B 5 157.5 -142.5 162.5 -137.5 {name=cmn dir=out}
T {cmn} 135 -146 0 1 0.15 0.15 {}
L 4 -160 80 -140 80 {}
B 5 -162.5 77.5 -157.5 82.5 {name=phi1 dir=in}
T {phi1} -135 74 0 0 0.15 0.15 {}
L 4 -160 100 -140 100 {}
B 5 -162.5 97.5 -157.5 102.5 {name=phi1b dir=in}
T {phi1b} -135 94 0 0 0.15 0.15 {}
L 4 -160 120 -140 120 {}
B 5 -162.5 117.5 -157.5 122.5 {name=phi2 dir=in}
T {phi2} -135 114 0 0 0.15 0.15 {}
L 4 -160 140 -140 140 {}
B 5 -162.5 137.5 -157.5 142.5 {name=phi2b dir=in}
T {phi2b} -135 134 0 0 0.15 0.15 {}
T {@symname} -135 -180 0 0 0.2 0.2 {}
L 4 -160 160 -140 160 {}
B 5 -162.5 157.5 -157.5 162.5 {name=phi1e dir=in}
T {phi1e} -135 154 0 0 0.15 0.15 {}
L 4 -160 180 -140 180 {}
B 5 -162.5 177.5 -157.5 182.5 {name=phi1eb dir=in}
T {phi1eb} -135 174 0 0 0.15 0.15 {}
L 4 160 -120 140 -120 {}
B 5 157.5 -122.5 162.5 -117.5 {name=vicm dir=in}
T {vicm} 135 -126 0 1 0.15 0.15 {}
T {@name} -135 205 0 0 0.2 0.2 {}
