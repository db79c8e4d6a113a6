v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bootstrapped NMOS sampling switch} 0 -200 0 0 0.5 0.5 {}
T {MX: holds the top-plate switch off} 20 -80 0 0 0.2 0.2 {}
T {MT: charges the top plate while the gate is low} 340 -80 0 0 0.2 0.2 {}
T {CB: boost capacitor, charged to vdd while off,
0.8 pF, about 10 times the gate load} 340 -50 0 0 0.2 0.2 {}
T {M3: top plate to the gate, 1 ns rise} 700 170 0 0 0.2 0.2 {}
T {MK: starts the top-plate switch} 20 440 0 0 0.2 0.2 {}
T {M8: keeps its gate at vin once boosted} 20 470 0 0 0.2 0.2 {}
T {MB: pulls the gate down by vin first,
ahead of the cascode path} 160 690 0 0 0.2 0.2 {}
T {M13: bottom plate follows vin} 1240 430 0 0 0.2 0.2 {}
T {MS: 0.25 ns on Cs at slow_cold,
keeps the Ron distortion under 0.2 mV} 1240 230 0 0 0.2 0.2 {}
T {gate discharge, cascoded because the gate reaches vin + vdd} 700 600 0 0 0.3 0.3 {}
T {A strong pull-down would drop the cascode source before the gate and put 1.6 V across it.} 700 640 0 0 0.2 0.2 {}
T {MG1: wide, so its source stays high while the gate falls} 700 690 0 0 0.2 0.2 {}
T {MG2: weak, 1.5 ns gate fall at slow_cold, cascode Vds within vdd} 700 720 0 0 0.2 0.2 {}
T {MC: holds the cascode source at vdd while on} 700 750 0 0 0.2 0.2 {}
T {CW1, CW2, CW3: estimated wire loads} 480 760 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 0 2 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 760 2 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 200 0 0 {name=p3 lab=phis}
C {devices/ipin.sym} 40 660 0 0 {name=p4 lab=phisb}
C {devices/ipin.sym} 1360 360 2 0 {name=p5 lab=vin}
C {devices/opin.sym} 1360 200 0 0 {name=p6 lab=vout}
N 40 0 440 0 {lab=vdd}
N 200 0 200 30 {lab=vdd}
N 440 0 440 30 {lab=vdd}
N 200 60 240 60 {lab=vdd}
N 240 0 240 60 {lab=vdd}
N 440 90 440 170 {lab=top}
N 440 60 480 60 {lab=top}
N 480 60 480 120 {lab=top}
N 440 120 480 120 {lab=top}
N 440 140 680 140 {lab=top}
N 640 140 640 170 {lab=top}
N 640 200 680 200 {lab=top}
N 680 140 680 200 {lab=top}
N 520 140 520 170 {lab=top}
N 440 230 440 630 {lab=bot}
N 200 390 200 420 {lab=bot}
N 320 390 320 420 {lab=bot}
N 200 420 440 420 {lab=bot}
N 440 560 1200 560 {lab=bot}
N 1200 450 1200 560 {lab=bot}
N 520 560 520 570 {lab=bot}
N 200 90 200 330 {lab=pgate}
N 200 300 320 300 {lab=pgate}
N 320 300 320 330 {lab=pgate}
N 640 230 640 300 {lab=gate}
N 640 300 1160 300 {lab=gate}
N 840 300 840 330 {lab=gate}
N 700 300 700 330 {lab=gate}
N 1140 300 1140 420 {lab=gate}
N 1140 420 1160 420 {lab=gate}
N 840 390 840 430 {lab=casc}
N 840 410 1020 410 {lab=casc}
N 1020 390 1020 410 {lab=casc}
N 1200 330 1200 390 {lab=vin}
N 1200 360 1360 360 {lab=vin}
N 1200 200 1200 270 {lab=vout}
N 1200 200 1360 200 {lab=vout}
N 40 200 120 200 {lab=phis}
N 120 60 120 360 {lab=phis}
N 120 60 160 60 {lab=phis}
N 120 360 160 360 {lab=phis}
N 40 660 400 660 {lab=phisb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 300 0 0 {name=MS l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 440 200 0 0 {name=CB model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 60 0 0 {name=MT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 660 0 0 {name=MB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/capa.sym} 520 200 0 0 {name=CW1 value=8f m=1}
C {devices/capa.sym} 520 600 0 0 {name=CW2 value=20f m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 360 0 0 {name=MG1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 460 0 0 {name=MG2 l=0.8u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 360 0 0 {name=MC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 200 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 60 0 0 {name=MX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 360 0 0 {name=MK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 360 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 420 2 1 {name=M13 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/capa.sym} 700 360 0 0 {name=CW3 value=8f m=1}
C {devices/lab_pin.sym} 600 200 0 0 {name=l1 lab=pgate}
C {devices/lab_pin.sym} 400 60 0 0 {name=l2 lab=gate}
C {devices/lab_pin.sym} 280 360 0 0 {name=l3 lab=gate}
C {devices/lab_pin.sym} 800 460 0 0 {name=l4 lab=phisb}
C {devices/lab_pin.sym} 980 360 0 0 {name=l5 lab=phisb}
C {devices/lab_pin.sym} 800 360 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 1020 330 2 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 1020 360 2 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 200 360 2 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 320 360 2 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 440 660 2 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 440 690 2 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 840 360 2 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 840 460 2 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 840 490 2 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1200 300 2 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1200 420 2 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 520 230 2 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 520 630 2 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 700 390 2 0 {name=l20 lab=vss}
C {devices/lab_wire.sym} 600 140 0 0 {name=l21 lab=top}
C {devices/lab_wire.sym} 700 560 0 0 {name=l22 lab=bot}
C {devices/lab_wire.sym} 260 300 0 0 {name=l23 lab=pgate}
C {devices/lab_wire.sym} 1080 300 0 0 {name=l24 lab=gate}
C {devices/lab_wire.sym} 920 410 0 0 {name=l25 lab=casc}
