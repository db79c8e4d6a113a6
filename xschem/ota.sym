v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -140 -110 140 110 {}
L 4 -160 -90 -140 -90 {}
B 5 -162.5 -92.5 -157.5 -87.5 {name=vdd dir=inout}
T {vdd} -135 -96 0 0 0.15 0.15 {}
L 4 -160 -70 -140 -70 {}
B 5 -162.5 -72.5 -157.5 -67.5 {name=vss dir=inout}
T {vss} -135 -76 0 0 0.15 0.15 {}
L 4 -160 -50 -140 -50 {}
B 5 -162.5 -52.5 -157.5 -47.5 {name=inp dir=in}
T {inp} -135 -56 0 0 0.15 0.15 {}
L 4 -160 -30 -140 -30 {}
B 5 -162.5 -32.5 -157.5 -27.5 {name=inn dir=in}
T {inn} -135 -36 0 0 0.15 0.15 {}
L 4 160 -90 140 -90 {}
B 5 157.5 -92.5 162.5 -87.5 {name=outp dir=out}
T {outp} 135 -96 0 1 0.15 0.15 {}
L 4 160 -70 140 -70 {}
B 5 157.5 -72.5 162.5 -67.5 {name=outn dir=out}
T {outn} 135 -76 0 1 0.15 0.15 {}
L 4 -160 -10 -140 -10 {}
B 5 -162.5 -12.5 -157.5 -7.5 {name=vbp dir=in}
T {vbp} -135 -16 0 0 0.15 0.15 {}
L 4 -160 10 -140 10 {}
B 5 -162.5 7.5 -157.5 12.5 {name=vbn dir=in}
T {vbn} -135 4 0 0 0.15 0.15 {}
L 4 -160 30 -140 30 {}
B 5 -162.5 27.5 -157.5 32.5 {name=vbnc dir=in}
T {vbnc} -135 24 0 0 0.15 0.15 {}
L 4 -160 50 -140 50 {}
B 5 -162.5 47.5 -157.5 52.5 {name=vpc dir=in}
T {vpc} -135 44 0 0 0.15 0.15 {}
L 4 -160 70 -140 70 {}
B 5 -162.5 67.5 -157.5 72.5 {name=cmn dir=in}
T {cmn} -135 64 0 0 0.15 0.15 {}
L 4 -160 90 -140 90 {}
B 5 -162.5 87.5 -157.5 92.5 {name=phi1 dir=in}
T {phi1} -135 84 0 0 0.15 0.15 {}
T {@symname} -135 -130 0 0 0.2 0.2 {}
T {@name} -135 115 0 0 0.2 0.2 {}
