v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -140 -320 140 320 {fill=false}
L 4 -160 -300 -140 -300 {}
B 5 -162.5 -302.5 -157.5 -297.5 {name=vrefp dir=in}
T {vrefp} -135 -306 0 0 0.15 0.15 {}
L 4 -160 -280 -140 -280 {}
B 5 -162.5 -282.5 -157.5 -277.5 {name=vrefn dir=in}
T {vrefn} -135 -286 0 0 0.15 0.15 {}
L 4 -160 -260 -140 -260 {}
B 5 -162.5 -262.5 -157.5 -257.5 {name=vss dir=inout}
T {vss} -135 -266 0 0 0.15 0.15 {}
L 4 160 -300 140 -300 {}
B 5 157.5 -302.5 162.5 -297.5 {name=tap1 dir=out}
T {tap1} 135 -306 0 1 0.15 0.15 {}
L 4 160 -280 140 -280 {}
B 5 157.5 -282.5 162.5 -277.5 {name=tap2 dir=out}
T {tap2} 135 -286 0 1 0.15 0.15 {}
L 4 160 -260 140 -260 {}
B 5 157.5 -262.5 162.5 -257.5 {name=tap3 dir=out}
T {tap3} 135 -266 0 1 0.15 0.15 {}
L 4 160 -240 140 -240 {}
B 5 157.5 -242.5 162.5 -237.5 {name=tap4 dir=out}
T {tap4} 135 -246 0 1 0.15 0.15 {}
L 4 160 -220 140 -220 {}
B 5 157.5 -222.5 162.5 -217.5 {name=tap5 dir=out}
T {tap5} 135 -226 0 1 0.15 0.15 {}
L 4 160 -200 140 -200 {}
B 5 157.5 -202.5 162.5 -197.5 {name=tap6 dir=out}
T {tap6} 135 -206 0 1 0.15 0.15 {}
L 4 160 -180 140 -180 {}
B 5 157.5 -182.5 162.5 -177.5 {name=tap7 dir=out}
T {tap7} 135 -186 0 1 0.15 0.15 {}
L 4 160 -160 140 -160 {}
B 5 157.5 -162.5 162.5 -157.5 {name=tap8 dir=out}
T {tap8} 135 -166 0 1 0.15 0.15 {}
L 4 160 -140 140 -140 {}
B 5 157.5 -142.5 162.5 -137.5 {name=tap9 dir=out}
T {tap9} 135 -146 0 1 0.15 0.15 {}
L 4 160 -120 140 -120 {}
B 5 157.5 -122.5 162.5 -117.5 {name=tap10 dir=out}
T {tap10} 135 -126 0 1 0.15 0.15 {}
L 4 160 -100 140 -100 {}
B 5 157.5 -102.5 162.5 -97.5 {name=tap11 dir=out}
T {tap11} 135 -106 0 1 0.15 0.15 {}
L 4 160 -80 140 -80 {}
B 5 157.5 -82.5 162.5 -77.5 {name=tap12 dir=out}
T {tap12} 135 -86 0 1 0.15 0.15 {}
L 4 160 -60 140 -60 {}
B 5 157.5 -62.5 162.5 -57.5 {name=tap13 dir=out}
T {tap13} 135 -66 0 1 0.15 0.15 {}
L 4 160 -40 140 -40 {}
B 5 157.5 -42.5 162.5 -37.5 {name=tap14 dir=out}
T {tap14} 135 -46 0 1 0.15 0.15 {}
L 4 160 -20 140 -20 {}
B 5 157.5 -22.5 162.5 -17.5 {name=tap15 dir=out}
T {tap15} 135 -26 0 1 0.15 0.15 {}
L 4 160 0 140 0 {}
B 5 157.5 -2.5 162.5 2.5 {name=tap16 dir=out}
T {tap16} 135 -6 0 1 0.15 0.15 {}
L 4 160 20 140 20 {}
B 5 157.5 17.5 162.5 22.5 {name=tap17 dir=out}
T {tap17} 135 14 0 1 0.15 0.15 {}
L 4 160 40 140 40 {}
B 5 157.5 37.5 162.5 42.5 {name=tap18 dir=out}
T {tap18} 135 34 0 1 0.15 0.15 {}
L 4 160 60 140 60 {}
B 5 157.5 57.5 162.5 62.5 {name=tap19 dir=out}
T {tap19} 135 54 0 1 0.15 0.15 {}
L 4 160 80 140 80 {}
B 5 157.5 77.5 162.5 82.5 {name=tap20 dir=out}
T {tap20} 135 74 0 1 0.15 0.15 {}
L 4 160 100 140 100 {}
B 5 157.5 97.5 162.5 102.5 {name=tap21 dir=out}
T {tap21} 135 94 0 1 0.15 0.15 {}
L 4 160 120 140 120 {}
B 5 157.5 117.5 162.5 122.5 {name=tap22 dir=out}
T {tap22} 135 114 0 1 0.15 0.15 {}
L 4 160 140 140 140 {}
B 5 157.5 137.5 162.5 142.5 {name=tap23 dir=out}
T {tap23} 135 134 0 1 0.15 0.15 {}
L 4 160 160 140 160 {}
B 5 157.5 157.5 162.5 162.5 {name=tap24 dir=out}
T {tap24} 135 154 0 1 0.15 0.15 {}
L 4 160 180 140 180 {}
B 5 157.5 177.5 162.5 182.5 {name=tap25 dir=out}
T {tap25} 135 174 0 1 0.15 0.15 {}
L 4 160 200 140 200 {}
B 5 157.5 197.5 162.5 202.5 {name=tap26 dir=out}
T {tap26} 135 194 0 1 0.15 0.15 {}
L 4 160 220 140 220 {}
B 5 157.5 217.5 162.5 222.5 {name=tap27 dir=out}
T {tap27} 135 214 0 1 0.15 0.15 {}
L 4 160 240 140 240 {}
B 5 157.5 237.5 162.5 242.5 {name=tap28 dir=out}
T {tap28} 135 234 0 1 0.15 0.15 {}
L 4 160 260 140 260 {}
B 5 157.5 257.5 162.5 262.5 {name=tap29 dir=out}
T {tap29} 135 254 0 1 0.15 0.15 {}
L 4 160 280 140 280 {}
B 5 157.5 277.5 162.5 282.5 {name=tap30 dir=out}
T {tap30} 135 274 0 1 0.15 0.15 {}
L 4 160 300 140 300 {}
B 5 157.5 297.5 162.5 302.5 {name=tap31 dir=out}
T {tap31} 135 294 0 1 0.15 0.15 {}
T {@symname} -135 -340 0 0 0.2 0.2 {}
T {@name} -135 325 0 0 0.2 0.2 {}
