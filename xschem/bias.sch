v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: constant-gm bias with start-up, cascode gates and the input common mode from replicas} 0 -260 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -300 60 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} -300 90 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} -300 120 0 0 {name=p5 lab=vbnc}
C {devices/opin.sym} -300 150 0 0 {name=p6 lab=vpc}
C {devices/opin.sym} -300 180 0 0 {name=p7 lab=vicm}
T {beta-multiplier core} 0 -10 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 100 0 0 {name=M1 ng=1 m=1 w=4u l=1u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 70 0 0 {name=l_XM1_d lab=g1}
C {devices/lab_pin.sym} 60 100 0 1 {name=l_XM1_g lab=g1}
C {devices/lab_pin.sym} 100 130 0 0 {name=l_XM1_s lab=vss}
C {devices/lab_pin.sym} 100 100 0 0 {name=l_XM1_b lab=vss}
T {unit, weak inversion} 40 145 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M2 ng=4 m=1 w=16u l=1u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l_XM2_d lab=d2}
C {devices/lab_pin.sym} 380 100 0 1 {name=l_XM2_g lab=g1}
C {devices/lab_pin.sym} 420 130 0 0 {name=l_XM2_s lab=sr}
C {devices/lab_pin.sym} 420 100 0 0 {name=l_XM2_b lab=vss}
T {K = 4} 360 145 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=M13 ng=1 m=1 w=8u l=0.5u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 70 0 0 {name=l_XM13_d lab=vbp}
C {devices/lab_pin.sym} 700 100 0 1 {name=l_XM13_g lab=vbnc}
C {devices/lab_pin.sym} 740 130 0 0 {name=l_XM13_s lab=d2}
C {devices/lab_pin.sym} 740 100 0 0 {name=l_XM13_b lab=vss}
T {cascode, core current moves 1.5% from 1.08 to 1.2 V} 680 145 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1040 100 0 0 {name=R1 w=0.5u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 70 0 0 {name=l_XR1_p lab=sr}
C {devices/lab_pin.sym} 1040 130 0 0 {name=l_XR1_m lab=vss}
T {sets the unit current of about 5 uA} 1000 145 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 100 0 0 {name=M3 ng=1 m=1 w=8u l=1u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 130 0 0 {name=l_XM3_d lab=g1}
C {devices/lab_pin.sym} 1340 100 0 1 {name=l_XM3_g lab=vbp}
C {devices/lab_pin.sym} 1380 70 0 0 {name=l_XM3_s lab=vdd}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l_XM3_b lab=vdd}
T {unit mirror, every PMOS mirror uses this finger; 8 um keeps Vdsat low at fast_hot} 1320 145 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 100 0 0 {name=M4 ng=1 m=1 w=8u l=1u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 130 0 0 {name=l_XM4_d lab=vbp}
C {devices/lab_pin.sym} 1660 100 0 1 {name=l_XM4_g lab=vbp}
C {devices/lab_pin.sym} 1700 70 0 0 {name=l_XM4_s lab=vdd}
C {devices/lab_pin.sym} 1700 100 0 0 {name=l_XM4_b lab=vdd}
T {unit mirror} 1640 145 0 0 0.18 0.18 {}
T {start-up} 0 430 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 540 0 0 {name=M5 ng=1 m=1 w=0.15u l=20u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 570 0 0 {name=l_XM5_d lab=st}
C {devices/lab_pin.sym} 60 540 0 1 {name=l_XM5_g lab=vss}
C {devices/lab_pin.sym} 100 510 0 0 {name=l_XM5_s lab=vdd}
C {devices/lab_pin.sym} 100 540 0 0 {name=l_XM5_b lab=vdd}
T {weak pull-up, well below the core current} 40 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 540 0 0 {name=M6 ng=1 m=1 w=8u l=0.5u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 510 0 0 {name=l_XM6_d lab=st}
C {devices/lab_pin.sym} 380 540 0 1 {name=l_XM6_g lab=g1}
C {devices/lab_pin.sym} 420 570 0 0 {name=l_XM6_s lab=vss}
C {devices/lab_pin.sym} 420 540 0 0 {name=l_XM6_b lab=vss}
T {clears st once the core runs, strong against XM5} 360 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 540 0 0 {name=M7 ng=1 m=1 w=0.3u l=1u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 510 0 0 {name=l_XM7_d lab=vbp}
C {devices/lab_pin.sym} 700 540 0 1 {name=l_XM7_g lab=st}
C {devices/lab_pin.sym} 740 570 0 0 {name=l_XM7_s lab=vss}
C {devices/lab_pin.sym} 740 540 0 0 {name=l_XM7_b lab=vss}
T {pulls vbp down while st is high} 680 585 0 0 0.18 0.18 {}
T {NMOS cascode gate, replica Vgs plus a drop that follows Vdsat} 0 870 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 980 0 0 {name=M8 ng=1 m=1 w=8u l=1u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 1010 0 0 {name=l_XM8_d lab=vbnc}
C {devices/lab_pin.sym} 60 980 0 1 {name=l_XM8_g lab=vbp}
C {devices/lab_pin.sym} 100 950 0 0 {name=l_XM8_s lab=vdd}
C {devices/lab_pin.sym} 100 980 0 0 {name=l_XM8_b lab=vdd}
T {unit mirror} 40 1025 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 400 980 0 0 {name=R2 w=0.5u l=8.6u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 950 0 0 {name=l_XR2_p lab=vbnc}
C {devices/lab_pin.sym} 400 1010 0 0 {name=l_XR2_m lab=nd}
T {drain room for the load devices; rhigh falls with temperature,
so the unit current times it grows about as fast as Vdsat} 360 1025 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 980 0 0 {name=M9 ng=1 m=1 w=2.7u l=1u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 950 0 0 {name=l_XM9_d lab=nd}
C {devices/lab_pin.sym} 700 980 0 1 {name=l_XM9_g lab=nd}
C {devices/lab_pin.sym} 740 1010 0 0 {name=l_XM9_s lab=vss}
C {devices/lab_pin.sym} 740 980 0 0 {name=l_XM9_b lab=vss}
T {current density of the OTA cascodes} 680 1025 0 0 0.18 0.18 {}
T {load gate} 0 1310 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 1420 0 0 {name=M10 ng=1 m=1 w=8u l=1u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 1450 0 0 {name=l_XM10_d lab=vbn}
C {devices/lab_pin.sym} 60 1420 0 1 {name=l_XM10_g lab=vbp}
C {devices/lab_pin.sym} 100 1390 0 0 {name=l_XM10_s lab=vdd}
C {devices/lab_pin.sym} 100 1420 0 0 {name=l_XM10_b lab=vdd}
T {unit mirror} 40 1465 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1420 0 0 {name=M11 ng=1 m=1 w=4u l=1u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1390 0 0 {name=l_XM11_d lab=vbn}
C {devices/lab_pin.sym} 380 1420 0 1 {name=l_XM11_g lab=vbn}
C {devices/lab_pin.sym} 420 1450 0 0 {name=l_XM11_s lab=vss}
C {devices/lab_pin.sym} 420 1420 0 0 {name=l_XM11_b lab=vss}
T {load unit finger, narrow-width effect matched} 360 1465 0 0 0.18 0.18 {}
T {input common mode: a replica of the tail's drain room and of the input pair} 0 1750 0 0 0.35 0.35 {}
C {sg13g2_pr/rhigh.sym} 80 1860 0 0 {name=R3 w=0.5u l=12.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 80 1830 0 0 {name=l_XR3_p lab=vdd}
C {devices/lab_pin.sym} 80 1890 0 0 {name=l_XR3_m lab=rt}
T {tail drain room, Vdsat plus about 50 mV at every corner} 40 1905 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1860 0 0 {name=M12 ng=1 m=1 w=4u l=0.5u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1890 0 0 {name=l_XM12_d lab=vicm}
C {devices/lab_pin.sym} 380 1860 0 1 {name=l_XM12_g lab=vicm}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l_XM12_s lab=rt}
C {devices/lab_pin.sym} 420 1860 0 0 {name=l_XM12_b lab=rt}
T {input pair replica, its bulk on its source as in the pair} 360 1905 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1860 0 0 {name=M14 ng=1 m=1 w=4u l=1u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1830 0 0 {name=l_XM14_d lab=vicm}
C {devices/lab_pin.sym} 700 1860 0 1 {name=l_XM14_g lab=vbn}
C {devices/lab_pin.sym} 740 1890 0 0 {name=l_XM14_s lab=vss}
C {devices/lab_pin.sym} 740 1860 0 0 {name=l_XM14_b lab=vss}
T {one unit current} 680 1905 0 0 0.18 0.18 {}
T {PMOS cascode gate: a replica of the room of the tail and the pair} 0 2190 0 0 0.35 0.35 {}
C {sg13g2_pr/rhigh.sym} 80 2300 0 0 {name=R4 w=0.5u l=28.7u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 80 2270 0 0 {name=l_XR4_p lab=vdd}
C {devices/lab_pin.sym} 80 2330 0 0 {name=l_XR4_m lab=rc}
T {tail and pair drain room} 40 2345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2300 0 0 {name=M15 ng=1 m=1 w=8u l=0.3u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2330 0 0 {name=l_XM15_d lab=vpc}
C {devices/lab_pin.sym} 380 2300 0 1 {name=l_XM15_g lab=vpc}
C {devices/lab_pin.sym} 420 2270 0 0 {name=l_XM15_s lab=rc}
C {devices/lab_pin.sym} 420 2300 0 0 {name=l_XM15_b lab=vdd}
T {cascode replica, bulk on vdd as in the cascodes} 360 2345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2300 0 0 {name=M16 ng=1 m=1 w=4u l=1u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 2270 0 0 {name=l_XM16_d lab=vpc}
C {devices/lab_pin.sym} 700 2300 0 1 {name=l_XM16_g lab=vbn}
C {devices/lab_pin.sym} 740 2330 0 0 {name=l_XM16_s lab=vss}
C {devices/lab_pin.sym} 740 2300 0 0 {name=l_XM16_b lab=vss}
T {one unit current} 680 2345 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1860 0 0 {name=C1 m=1 w=20u l=20u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1040 1830 0 0 {name=l_XC1_c0 lab=vicm}
C {devices/lab_pin.sym} 1040 1890 0 0 {name=l_XC1_c1 lab=vss}
T {0.6 pF, softens the kick of the phi1e reset} 1000 1905 0 0 0.18 0.18 {}
