v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock inverter, drive 4, up to 60 fF} -40 -260 0 0 0.4 0.4 {}
T {0.2 ns edges into 60 fF} 200 -80 0 0 0.2 0.2 {}
T {half the PMOS for equal edges} 200 40 0 0 0.2 0.2 {}
C {devices/iopin.sym} 120 -180 3 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 120 180 1 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 0 0 0 {name=p3 lab=a}
C {devices/opin.sym} 280 0 0 0 {name=p4 lab=y}
N 120 -180 120 -90 {lab=vdd}
N 120 -60 160 -60 {lab=vdd}
N 160 -120 160 -60 {lab=vdd}
N 120 -120 160 -120 {lab=vdd}
N 120 -30 120 30 {lab=y}
N 120 0 280 0 {lab=y}
N 80 -60 80 60 {lab=a}
N 0 0 80 0 {lab=a}
N 120 90 120 180 {lab=vss}
N 120 60 160 60 {lab=vss}
N 160 60 160 120 {lab=vss}
N 120 120 160 120 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=MP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
