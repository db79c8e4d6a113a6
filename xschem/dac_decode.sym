v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -140 -370 140 370 {fill=false}
L 4 -160 -350 -140 -350 {}
B 5 -162.5 -352.5 -157.5 -347.5 {name=vdd dir=inout}
T {vdd} -135 -356 0 0 0.15 0.15 {}
L 4 -160 -330 -140 -330 {}
B 5 -162.5 -332.5 -157.5 -327.5 {name=vss dir=inout}
T {vss} -135 -336 0 0 0.15 0.15 {}
L 4 -160 -310 -140 -310 {}
B 5 -162.5 -312.5 -157.5 -307.5 {name=phi1 dir=in}
T {phi1} -135 -316 0 0 0.15 0.15 {}
L 4 -160 -290 -140 -290 {}
B 5 -162.5 -292.5 -157.5 -287.5 {name=phi1b dir=in}
T {phi1b} -135 -296 0 0 0.15 0.15 {}
L 4 -160 -270 -140 -270 {}
B 5 -162.5 -272.5 -157.5 -267.5 {name=phi2 dir=in}
T {phi2} -135 -276 0 0 0.15 0.15 {}
L 4 -160 -250 -140 -250 {}
B 5 -162.5 -252.5 -157.5 -247.5 {name=phi2b dir=in}
T {phi2b} -135 -256 0 0 0.15 0.15 {}
L 4 -160 -230 -140 -230 {}
B 5 -162.5 -232.5 -157.5 -227.5 {name=cal dir=in}
T {cal} -135 -236 0 0 0.15 0.15 {}
L 4 -160 -210 -140 -210 {}
B 5 -162.5 -212.5 -157.5 -207.5 {name=t1 dir=in}
T {t1} -135 -216 0 0 0.15 0.15 {}
L 4 -160 -190 -140 -190 {}
B 5 -162.5 -192.5 -157.5 -187.5 {name=t2 dir=in}
T {t2} -135 -196 0 0 0.15 0.15 {}
L 4 -160 -170 -140 -170 {}
B 5 -162.5 -172.5 -157.5 -167.5 {name=t3 dir=in}
T {t3} -135 -176 0 0 0.15 0.15 {}
L 4 -160 -150 -140 -150 {}
B 5 -162.5 -152.5 -157.5 -147.5 {name=b1 dir=in}
T {b1} -135 -156 0 0 0.15 0.15 {}
L 4 -160 -130 -140 -130 {}
B 5 -162.5 -132.5 -157.5 -127.5 {name=b2 dir=in}
T {b2} -135 -136 0 0 0.15 0.15 {}
L 4 -160 -110 -140 -110 {}
B 5 -162.5 -112.5 -157.5 -107.5 {name=b3 dir=in}
T {b3} -135 -116 0 0 0.15 0.15 {}
L 4 -160 -90 -140 -90 {}
B 5 -162.5 -92.5 -157.5 -87.5 {name=b4 dir=in}
T {b4} -135 -96 0 0 0.15 0.15 {}
L 4 -160 -70 -140 -70 {}
B 5 -162.5 -72.5 -157.5 -67.5 {name=b5 dir=in}
T {b5} -135 -76 0 0 0.15 0.15 {}
L 4 -160 -50 -140 -50 {}
B 5 -162.5 -52.5 -157.5 -47.5 {name=b6 dir=in}
T {b6} -135 -56 0 0 0.15 0.15 {}
L 4 -160 -30 -140 -30 {}
B 5 -162.5 -32.5 -157.5 -27.5 {name=b7 dir=in}
T {b7} -135 -36 0 0 0.15 0.15 {}
L 4 -160 -10 -140 -10 {}
B 5 -162.5 -12.5 -157.5 -7.5 {name=b8 dir=in}
T {b8} -135 -16 0 0 0.15 0.15 {}
L 4 160 -350 140 -350 {}
B 5 157.5 -352.5 162.5 -347.5 {name=d1_0 dir=out}
T {d1_0} 135 -356 0 1 0.15 0.15 {}
L 4 160 -330 140 -330 {}
B 5 157.5 -332.5 162.5 -327.5 {name=d1_1 dir=out}
T {d1_1} 135 -336 0 1 0.15 0.15 {}
L 4 160 -310 140 -310 {}
B 5 157.5 -312.5 162.5 -307.5 {name=d1_2 dir=out}
T {d1_2} 135 -316 0 1 0.15 0.15 {}
L 4 160 -290 140 -290 {}
B 5 157.5 -292.5 162.5 -287.5 {name=d1_3 dir=out}
T {d1_3} 135 -296 0 1 0.15 0.15 {}
L 4 160 -270 140 -270 {}
B 5 157.5 -272.5 162.5 -267.5 {name=d1_4 dir=out}
T {d1_4} 135 -276 0 1 0.15 0.15 {}
L 4 160 -250 140 -250 {}
B 5 157.5 -252.5 162.5 -247.5 {name=d1_5 dir=out}
T {d1_5} 135 -256 0 1 0.15 0.15 {}
L 4 160 -230 140 -230 {}
B 5 157.5 -232.5 162.5 -227.5 {name=d1_6 dir=out}
T {d1_6} 135 -236 0 1 0.15 0.15 {}
L 4 160 -210 140 -210 {}
B 5 157.5 -212.5 162.5 -207.5 {name=d1_7 dir=out}
T {d1_7} 135 -216 0 1 0.15 0.15 {}
L 4 160 -190 140 -190 {}
B 5 157.5 -192.5 162.5 -187.5 {name=hi0 dir=out}
T {hi0} 135 -196 0 1 0.15 0.15 {}
L 4 160 -170 140 -170 {}
B 5 157.5 -172.5 162.5 -167.5 {name=hi1 dir=out}
T {hi1} 135 -176 0 1 0.15 0.15 {}
L 4 160 -150 140 -150 {}
B 5 157.5 -152.5 162.5 -147.5 {name=hi2 dir=out}
T {hi2} 135 -156 0 1 0.15 0.15 {}
L 4 160 -130 140 -130 {}
B 5 157.5 -132.5 162.5 -127.5 {name=hi3 dir=out}
T {hi3} 135 -136 0 1 0.15 0.15 {}
L 4 160 -110 140 -110 {}
B 5 157.5 -112.5 162.5 -107.5 {name=hi4 dir=out}
T {hi4} 135 -116 0 1 0.15 0.15 {}
L 4 160 -90 140 -90 {}
B 5 157.5 -92.5 162.5 -87.5 {name=hi5 dir=out}
T {hi5} 135 -96 0 1 0.15 0.15 {}
L 4 160 -70 140 -70 {}
B 5 157.5 -72.5 162.5 -67.5 {name=hi6 dir=out}
T {hi6} 135 -76 0 1 0.15 0.15 {}
L 4 160 -50 140 -50 {}
B 5 157.5 -52.5 162.5 -47.5 {name=hi7 dir=out}
T {hi7} 135 -56 0 1 0.15 0.15 {}
L 4 160 -30 140 -30 {}
B 5 157.5 -32.5 162.5 -27.5 {name=hi8 dir=out}
T {hi8} 135 -36 0 1 0.15 0.15 {}
L 4 160 -10 140 -10 {}
B 5 157.5 -12.5 162.5 -7.5 {name=hi9 dir=out}
T {hi9} 135 -16 0 1 0.15 0.15 {}
L 4 160 10 140 10 {}
B 5 157.5 7.5 162.5 12.5 {name=hi10 dir=out}
T {hi10} 135 4 0 1 0.15 0.15 {}
L 4 160 30 140 30 {}
B 5 157.5 27.5 162.5 32.5 {name=hi11 dir=out}
T {hi11} 135 24 0 1 0.15 0.15 {}
L 4 160 50 140 50 {}
B 5 157.5 47.5 162.5 52.5 {name=hi12 dir=out}
T {hi12} 135 44 0 1 0.15 0.15 {}
L 4 160 70 140 70 {}
B 5 157.5 67.5 162.5 72.5 {name=hi13 dir=out}
T {hi13} 135 64 0 1 0.15 0.15 {}
L 4 160 90 140 90 {}
B 5 157.5 87.5 162.5 92.5 {name=lo0 dir=out}
T {lo0} 135 84 0 1 0.15 0.15 {}
L 4 160 110 140 110 {}
B 5 157.5 107.5 162.5 112.5 {name=lo1 dir=out}
T {lo1} 135 104 0 1 0.15 0.15 {}
L 4 160 130 140 130 {}
B 5 157.5 127.5 162.5 132.5 {name=lo2 dir=out}
T {lo2} 135 124 0 1 0.15 0.15 {}
L 4 160 150 140 150 {}
B 5 157.5 147.5 162.5 152.5 {name=lo3 dir=out}
T {lo3} 135 144 0 1 0.15 0.15 {}
L 4 160 170 140 170 {}
B 5 157.5 167.5 162.5 172.5 {name=lo4 dir=out}
T {lo4} 135 164 0 1 0.15 0.15 {}
L 4 160 190 140 190 {}
B 5 157.5 187.5 162.5 192.5 {name=lo5 dir=out}
T {lo5} 135 184 0 1 0.15 0.15 {}
L 4 160 210 140 210 {}
B 5 157.5 207.5 162.5 212.5 {name=lo6 dir=out}
T {lo6} 135 204 0 1 0.15 0.15 {}
L 4 160 230 140 230 {}
B 5 157.5 227.5 162.5 232.5 {name=lo7 dir=out}
T {lo7} 135 224 0 1 0.15 0.15 {}
L 4 160 250 140 250 {}
B 5 157.5 247.5 162.5 252.5 {name=lo8 dir=out}
T {lo8} 135 244 0 1 0.15 0.15 {}
L 4 160 270 140 270 {}
B 5 157.5 267.5 162.5 272.5 {name=lo9 dir=out}
T {lo9} 135 264 0 1 0.15 0.15 {}
L 4 160 290 140 290 {}
B 5 157.5 287.5 162.5 292.5 {name=lo10 dir=out}
T {lo10} 135 284 0 1 0.15 0.15 {}
L 4 160 310 140 310 {}
B 5 157.5 307.5 162.5 312.5 {name=lo11 dir=out}
T {lo11} 135 304 0 1 0.15 0.15 {}
L 4 160 330 140 330 {}
B 5 157.5 327.5 162.5 332.5 {name=lo12 dir=out}
T {lo12} 135 324 0 1 0.15 0.15 {}
L 4 160 350 140 350 {}
B 5 157.5 347.5 162.5 352.5 {name=lo13 dir=out}
T {lo13} 135 344 0 1 0.15 0.15 {}
T {@symname} -135 -390 0 0 0.2 0.2 {}
T {@name} -135 375 0 0 0.2 0.2 {}
