v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: two-stage Miller OTA, telescopic first stage} -300 -620 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 -420 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -390 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -360 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -300 -330 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -300 -300 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -300 -270 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -300 -240 0 0 {name=p7 lab=vbp}
C {devices/ipin.sym} -300 -210 0 0 {name=p8 lab=vbn}
C {devices/ipin.sym} -300 -180 0 0 {name=p9 lab=vbnc}
C {devices/ipin.sym} -300 -150 0 0 {name=p10 lab=vpc}
C {devices/ipin.sym} -300 -120 0 0 {name=p11 lab=cmn}
C {devices/ipin.sym} -300 -90 0 0 {name=p12 lab=phi1}
N 200 -420 800 -420 {}
N 800 -420 1400 -420 {}
C {devices/lab_pin.sym} 800 -420 0 0 {name=l1 sig_type=std_logic lab=vdd}
N 100 80 200 80 {}
N 200 80 480 80 {}
N 480 80 600 80 {}
N 600 80 800 80 {}
N 800 80 1000 80 {}
N 1000 80 1120 80 {}
N 1120 80 1400 80 {}
N 1400 80 1500 80 {}
C {devices/lab_pin.sym} 800 80 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -360 0 0 {name=M1 ng=56 m=1 w=224u l=1u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -360 0 1 {name=l3 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 800 -360 0 0 {name=l4 sig_type=std_logic lab=vdd}
N 800 -420 800 -390 {}
N 800 -330 800 -300 {}
N 600 -300 800 -300 {}
N 800 -300 1000 -300 {}
C {devices/lab_pin.sym} 800 -300 0 0 {name=l5 sig_type=std_logic lab=tail}
T {28 bias units, wide for a low Vdsat at fast_hot} 830 -400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -260 0 0 {name=M2 ng=16 m=1 w=80u l=0.5u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 560 -260 0 1 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 600 -260 0 0 {name=l7 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -260 0 1 {name=M3 ng=16 m=1 w=80u l=0.5u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 -260 0 0 {name=l8 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1000 -260 0 1 {name=l9 sig_type=std_logic lab=tail}
N 600 -300 600 -290 {}
N 1000 -300 1000 -290 {}
T {weak inversion for gm,
40 um2 for offset} 420 -300 0 0 0.18 0.18 {}
T {as XM2} 1060 -300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -170 0 0 {name=M4 ng=32 m=1 w=160u l=0.3u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 560 -170 0 1 {name=l10 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -170 0 1 {name=M5 ng=32 m=1 w=160u l=0.3u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 -170 0 0 {name=l12 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 1000 -170 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 600 -230 600 -215 {}
N 600 -215 600 -200 {}
C {devices/lab_pin.sym} 600 -215 0 0 {name=l14 sig_type=std_logic lab=dp}
N 1000 -230 1000 -215 {}
N 1000 -215 1000 -200 {}
C {devices/lab_pin.sym} 1000 -215 0 1 {name=l15 sig_type=std_logic lab=dn}
T {gate from a replica of this device,
leaving the pair its drain room} 400 -210 0 0 0.18 0.18 {}
T {as XM4} 1060 -210 0 0 0.18 0.18 {}
N 600 -140 600 -125 {}
N 600 -125 600 -110 {}
N 1000 -140 1000 -125 {}
N 1000 -125 1000 -110 {}
N 500 -125 600 -125 {}
N 600 -125 770 -125 {}
N 830 -125 1000 -125 {}
N 1000 -125 1100 -125 {}
N 340 -125 500 -125 {}
N 1100 -125 1260 -125 {}
C {devices/lab_pin.sym} 500 -125 0 0 {name=l16 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1100 -125 0 1 {name=l17 sig_type=std_logic lab=xn}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -105 3 0 {name=M16 ng=1 m=1 w=2u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -85 0 0 {name=l18 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 800 -125 0 0 {name=l19 sig_type=std_logic lab=vss}
T {keeps stage 1 out of
saturation during reset} 740 -70 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -80 0 0 {name=M7 ng=16 m=1 w=144u l=1u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 -80 0 1 {name=l20 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 600 -80 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -80 0 1 {name=M6 ng=16 m=1 w=144u l=1u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 -80 0 0 {name=l22 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1000 -80 0 1 {name=l23 sig_type=std_logic lab=vss}
T {L = 1u for output resistance,
wide for drain room at fast_hot} 615 -65 0 0 0.18 0.18 {}
T {as XM6} 1030 -60 0 0 0.18 0.18 {}
N 600 -50 600 -30 {}
N 540 -30 600 -30 {}
N 480 -30 540 -30 {}
N 600 -30 600 -10 {}
N 480 -30 480 -10 {}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l24 sig_type=std_logic lab=sp}
N 1000 -50 1000 -30 {}
N 1000 -30 1060 -30 {}
N 1060 -30 1120 -30 {}
N 1000 -30 1000 -10 {}
N 1120 -30 1120 -10 {}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l25 sig_type=std_logic lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 20 0 0 {name=M11 ng=24 m=1 w=48u l=1u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 20 0 1 {name=l26 sig_type=std_logic lab=cmn}
C {devices/lab_pin.sym} 600 20 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 20 0 0 {name=M9 ng=4 m=1 w=10.4u l=1u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 20 0 1 {name=l28 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 480 20 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 20 0 1 {name=M10 ng=24 m=1 w=48u l=1u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 20 0 0 {name=l30 sig_type=std_logic lab=cmn}
C {devices/lab_pin.sym} 1000 20 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 20 0 1 {name=M8 ng=4 m=1 w=10.4u l=1u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 20 0 0 {name=l32 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1120 20 0 1 {name=l33 sig_type=std_logic lab=vss}
N 480 50 480 80 {}
N 600 50 600 80 {}
N 1000 50 1000 80 {}
N 1120 50 1120 80 {}
T {common-mode control, about five sixths,
wide for drain room at fast_hot} 560 100 0 0 0.18 0.18 {}
T {as XM10} 1000 100 0 0 0.18 0.18 {}
T {fixed part of the load, 2.6 bias units} 1130 100 0 0 0.18 0.18 {}
T {as XM8} 400 100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -300 0 0 {name=M14 ng=12 m=1 w=48u l=1u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 160 -300 0 1 {name=l34 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -300 0 1 {name=M15 ng=12 m=1 w=48u l=1u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 -300 0 0 {name=l36 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1400 -300 0 1 {name=l37 sig_type=std_logic lab=vdd}
N 200 -420 200 -330 {}
N 1400 -420 1400 -330 {}
T {6 bias units, slews
the load at slow_cold} 40 -380 0 0 0.18 0.18 {}
T {as XM14} 1430 -380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 20 0 1 {name=M12 ng=2 m=1 w=6u l=1u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 20 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 20 0 0 {name=M13 ng=2 m=1 w=6u l=1u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 20 0 0 {name=l39 sig_type=std_logic lab=vss}
T {Vgs sets the first-stage output level,
narrow so that slow keeps cascode room} 240 100 0 0 0.18 0.18 {}
T {as XM12} 1380 100 0 0 0.18 0.18 {}
N 340 -125 340 20 {}
N 240 20 340 20 {}
N 1260 -125 1260 20 {}
N 1260 20 1360 20 {}
N 200 50 200 80 {}
N 1400 50 1400 80 {}
N 200 -270 200 -125 {}
N 200 -125 200 -60 {}
N 200 -60 200 -10 {}
N 1400 -270 1400 -125 {}
N 1400 -125 1400 -60 {}
N 1400 -60 1400 -10 {}
C {sg13g2_pr/cap_cmim.sym} 240 -125 1 0 {name=C1 m=1 w=30.5u l=30.5u model=cap_cmim spiceprefix=X}
C {sg13g2_pr/rppd.sym} 310 -125 1 0 {name=R1 w=0.5u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
N 200 -125 210 -125 {}
N 270 -125 280 -125 {}
C {sg13g2_pr/rppd.sym} 1290 -125 3 0 {name=R2 w=0.5u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1360 -125 3 0 {name=C2 m=1 w=30.5u l=30.5u model=cap_cmim spiceprefix=X}
N 1320 -125 1330 -125 {}
N 1390 -125 1400 -125 {}
C {devices/lab_pin.sym} 280 -125 0 0 {name=l40 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 1320 -125 0 1 {name=l41 sig_type=std_logic lab=mn}
T {1.4 pF: twice the first stage and the Miller capacitance halve the noise power at the same GBW} 180 -160 0 0 0.18 0.18 {}
T {above 1/gm2, zero in
the left half plane} 290 -190 0 0 0.18 0.18 {}
T {as XR1} 1260 -175 0 0 0.18 0.18 {}
T {as XC1} 1340 -175 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 200 -60 0 1 {name=l42 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1400 -60 0 0 {name=l43 sig_type=std_logic lab=outn}
