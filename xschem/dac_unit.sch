v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC unit, one Cf/8 capacitor with its bottom-plate switches} -900 -160 0 0 0.5 0.5 {}
T {switch drivers} -900 -40 0 0 0.3 0.3 {}
T {plate switches} 340 -40 0 0 0.3 0.3 {}
T {CU: Cf/8 = 93.75 fF} 780 40 0 0 0.2 0.2 {}
T {CW1, CW2: estimated wire loads} 780 130 0 0 0.2 0.2 {}
T {MP, MN: 1 ns plate settling at slow, small injection} 340 600 0 0 0.2 0.2 {}
T {MCN: weak at vcm, settles in phi1 only} 340 630 0 0 0.2 0.2 {}
T {MCP: carries vcm at slow_cold} 340 660 0 0 0.2 0.2 {}
C {devices/iopin.sym} -900 440 2 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 480 2 0 {name=p2 lab=vss}
C {devices/iopin.sym} 600 0 3 0 {name=p3 lab=top}
C {devices/ipin.sym} 400 420 3 0 {name=p4 lab=vrefp}
C {devices/ipin.sym} 560 420 3 0 {name=p5 lab=vrefn}
C {devices/ipin.sym} 800 420 3 0 {name=p6 lab=vcm}
C {devices/ipin.sym} -900 120 0 0 {name=p7 lab=hi}
C {devices/ipin.sym} -900 350 0 0 {name=p8 lab=lo}
N 600 0 600 70 {lab=top}
N 600 40 700 40 {lab=top}
N 700 40 700 70 {lab=top}
N 600 130 600 220 {lab=plate}
N 400 220 960 220 {lab=plate}
N 400 220 400 270 {lab=plate}
N 560 220 560 270 {lab=plate}
N 720 220 720 270 {lab=plate}
N 880 220 880 270 {lab=plate}
N 960 220 960 270 {lab=plate}
N 400 330 400 420 {lab=vrefp}
N 560 330 560 420 {lab=vrefn}
N 720 330 720 380 {lab=vcm}
N 880 330 880 380 {lab=vcm}
N 720 380 880 380 {lab=vcm}
N 800 380 800 420 {lab=vcm}
N -900 120 -640 120 {lab=hi}
N -800 120 -800 310 {lab=hi}
N -800 310 -640 310 {lab=hi}
N -900 350 -640 350 {lab=lo}
N -520 330 -440 330 {lab=mid}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=CU m=1 w=7.85u l=7.85u model=cap_cmim spiceprefix=X}
C {devices/capa.sym} 960 300 0 0 {name=CW1 value=6f m=1}
C {devices/capa.sym} 700 100 0 0 {name=CW2 value=2f m=1}
C {inv_1.sym} -600 120 0 0 {name=XIH}
C {nor2_1.sym} -580 330 0 0 {name=XNM}
C {inv_1.sym} -400 330 0 0 {name=XIM}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 300 2 1 {name=MP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 300 0 0 {name=MN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MCN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 300 2 1 {name=MCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -600 90 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -600 150 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -580 280 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -580 380 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} -400 300 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -400 360 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -560 120 2 0 {name=l7 lab=hi_n}
C {devices/lab_pin.sym} -360 330 2 0 {name=l8 lab=mid_n}
C {devices/lab_wire.sym} -480 330 0 0 {name=l9 lab=mid}
C {devices/lab_pin.sym} 360 300 0 0 {name=l10 lab=hi_n}
C {devices/lab_pin.sym} 520 300 0 0 {name=l11 lab=lo}
C {devices/lab_pin.sym} 680 300 0 0 {name=l12 lab=mid}
C {devices/lab_pin.sym} 840 300 0 0 {name=l13 lab=mid_n}
C {devices/lab_pin.sym} 400 300 2 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 560 300 2 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 720 300 2 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 880 300 2 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 960 330 2 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 700 130 2 0 {name=l19 lab=vss}
C {devices/lab_wire.sym} 480 220 0 0 {name=l20 lab=plate}
