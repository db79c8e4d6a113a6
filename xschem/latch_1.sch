v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {transmission-gate D latch, transparent while en is high} 40 -600 0 0 0.4 0.4 {}
T {input gate} 120 -220 0 0 0.3 0.3 {}
T {storage loop} 440 -500 0 0 0.3 0.3 {}
T {MNI: minimum, drives one inverter} 260 -160 0 0 0.2 0.2 {}
T {MPI: twice the NMOS} 260 140 0 0 0.2 0.2 {}
T {MNF: closes the loop while en is low} 640 -420 0 0 0.2 0.2 {}
T {MPF: twice the NMOS} 640 -130 0 0 0.2 0.2 {}
C {devices/iopin.sym} 80 -420 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 80 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 80 0 0 0 {name=p3 lab=d}
C {devices/ipin.sym} 80 -120 0 0 {name=p4 lab=en}
C {devices/ipin.sym} 80 120 0 0 {name=p5 lab=enb}
C {devices/opin.sym} 1200 0 0 0 {name=p6 lab=q}
C {devices/opin.sym} 1200 200 0 0 {name=p7 lab=qb}
N 80 0 170 0 {lab=d}
N 170 -80 170 80 {lab=d}
N 80 -120 200 -120 {lab=en}
N 80 120 200 120 {lab=enb}
N 230 -80 230 80 {lab=store}
N 230 0 360 0 {lab=store}
N 300 -240 300 0 {lab=store}
N 300 -240 530 -240 {lab=store}
N 530 -340 530 -160 {lab=store}
N 590 -340 590 -160 {lab=q}
N 590 -240 1140 -240 {lab=q}
N 1140 -240 1140 0 {lab=q}
N 840 0 1200 0 {lab=q}
N 440 0 760 0 {lab=qb}
N 600 0 600 200 {lab=qb}
N 600 200 1200 200 {lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 3 1 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 1 1 {name=MPI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -360 1 0 {name=MNF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -140 3 0 {name=MPF l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {inv_1.sym} 400 0 0 0 {name=XI1}
C {inv_1.sym} 800 0 0 0 {name=XI2}
C {devices/lab_pin.sym} 200 -80 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 200 80 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 560 -340 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 560 -160 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 560 -380 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} 560 -120 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 400 30 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 800 30 0 0 {name=l10 lab=vss}
C {devices/lab_wire.sym} 270 0 0 0 {name=l11 lab=store}
