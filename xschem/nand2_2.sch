v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two-input NAND, drive 2} -40 -300 0 0 0.4 0.4 {}
T {MPA, MPB: as in inv_2} 360 -80 0 0 0.2 0.2 {}
T {MNA, MNB: stacked pair at twice the inverter width} 280 100 0 0 0.2 0.2 {}
C {devices/iopin.sym} 200 -200 3 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 200 280 1 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 60 0 0 {name=p3 lab=a}
C {devices/ipin.sym} 0 150 0 0 {name=p4 lab=b}
C {devices/opin.sym} 400 0 0 0 {name=p5 lab=y}
N 200 -200 200 -120 {lab=vdd}
N 120 -120 320 -120 {lab=vdd}
N 120 -120 120 -90 {lab=vdd}
N 280 -120 280 -90 {lab=vdd}
N 120 -60 160 -60 {lab=vdd}
N 160 -120 160 -60 {lab=vdd}
N 280 -60 320 -60 {lab=vdd}
N 320 -120 320 -60 {lab=vdd}
N 120 -30 120 0 {lab=y}
N 280 -30 280 0 {lab=y}
N 120 0 400 0 {lab=y}
N 200 0 200 30 {lab=y}
N 200 90 200 120 {lab=mid}
N 200 180 200 280 {lab=vss}
N 200 60 240 60 {lab=vss}
N 200 150 240 150 {lab=vss}
N 240 60 240 220 {lab=vss}
N 200 220 240 220 {lab=vss}
N 80 -60 80 60 {lab=a}
N 0 60 160 60 {lab=a}
N 0 150 160 150 {lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=MPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -60 0 0 {name=MPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 60 0 0 {name=MNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 150 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 240 -60 0 0 {name=l1 lab=b}
C {devices/lab_wire.sym} 200 110 0 0 {name=l2 lab=mid}
