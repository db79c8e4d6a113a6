v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampling capacitors with bottom-plate switches to vcm} 0 -160 0 0 0.5 0.5 {}
T {CSP, CSN: 3 pF, kT/C budget at 105 C} 460 60 0 0 0.2 0.2 {}
T {CWTP, CWTN, CWBP, CWBN: estimated plate parasitics} 460 100 0 0 0.2 0.2 {}
T {bottom plates to vcm} 40 600 0 0 0.3 0.3 {}
T {Near vcm at slow_cold the NMOS is off and the PMOS has 0.6 V of gate drive, hence its width.} 40 640 0 0 0.2 0.2 {}
T {MNP, MNN: helps at fast and hot corners} 40 680 0 0 0.2 0.2 {}
T {MPP, MPN: carries vcm at slow_cold, 11 ns on Cs} 40 710 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 480 2 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 520 2 0 {name=p2 lab=vss}
C {devices/iopin.sym} 100 220 2 0 {name=p3 lab=botp}
C {devices/iopin.sym} 800 220 2 0 {name=p4 lab=botn}
C {devices/iopin.sym} 300 0 3 0 {name=p5 lab=topp}
C {devices/iopin.sym} 1000 0 3 0 {name=p6 lab=topn}
C {devices/iopin.sym} 660 460 1 0 {name=p7 lab=vcm}
C {devices/ipin.sym} 40 300 0 0 {name=p8 lab=phicm}
C {devices/ipin.sym} 40 400 0 0 {name=p9 lab=phicmb}
N 300 0 300 70 {lab=topp}
N 300 40 400 40 {lab=topp}
N 400 40 400 70 {lab=topp}
N 1000 0 1000 70 {lab=topn}
N 1000 40 1100 40 {lab=topn}
N 1100 40 1100 70 {lab=topn}
N 300 130 300 220 {lab=botp}
N 100 220 500 220 {lab=botp}
N 220 220 220 270 {lab=botp}
N 400 220 400 270 {lab=botp}
N 500 220 500 270 {lab=botp}
N 1000 130 1000 220 {lab=botn}
N 800 220 1200 220 {lab=botn}
N 920 220 920 270 {lab=botn}
N 1100 220 1100 270 {lab=botn}
N 1200 220 1200 270 {lab=botn}
N 220 330 220 400 {lab=vcm}
N 400 330 400 400 {lab=vcm}
N 920 330 920 400 {lab=vcm}
N 1100 330 1100 400 {lab=vcm}
N 220 400 1100 400 {lab=vcm}
N 660 400 660 460 {lab=vcm}
N 40 300 180 300 {lab=phicm}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=CSP m=1 w=44.7u l=44.7u model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=CSN m=1 w=44.7u l=44.7u model=cap_cmim spiceprefix=X}
C {devices/capa.sym} 500 300 0 0 {name=CWBP value=200f m=1}
C {devices/capa.sym} 1200 300 0 0 {name=CWBN value=200f m=1}
C {devices/capa.sym} 400 100 0 0 {name=CWTP value=20f m=1}
C {devices/capa.sym} 1100 100 0 0 {name=CWTN value=20f m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MNP l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 300 2 1 {name=MPP l=0.13u w=96u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MNN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 300 2 1 {name=MPN l=0.13u w=96u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 300 0 0 {name=l1 lab=phicmb}
C {devices/lab_pin.sym} 880 300 0 0 {name=l2 lab=phicm}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l3 lab=phicmb}
C {devices/lab_pin.sym} 220 300 2 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 400 300 2 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 920 300 2 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 1100 300 2 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 400 130 2 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 1100 130 2 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 500 330 2 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 1200 330 2 0 {name=l11 lab=vss}
