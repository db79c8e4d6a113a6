v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: switched-capacitor common-mode feedback, switches and control stage} 0 -260 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=vcm}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=outp}
C {devices/ipin.sym} -300 150 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=cmc}
C {devices/iopin.sym} -300 210 0 0 {name=p8 lab=rp1}
C {devices/iopin.sym} -300 240 0 0 {name=p9 lab=rp2}
C {devices/iopin.sym} -300 270 0 0 {name=p10 lab=rn1}
C {devices/iopin.sym} -300 300 0 0 {name=p11 lab=rn2}
C {devices/opin.sym} -300 330 0 0 {name=p12 lab=cmn}
C {devices/ipin.sym} -300 360 0 0 {name=p13 lab=phi1}
C {devices/ipin.sym} -300 390 0 0 {name=p14 lab=phi1b}
C {devices/ipin.sym} -300 420 0 0 {name=p15 lab=phi2}
C {devices/ipin.sym} -300 450 0 0 {name=p16 lab=phi2b}
C {devices/ipin.sym} -300 480 0 0 {name=p17 lab=phi1e}
C {devices/ipin.sym} -300 510 0 0 {name=p18 lab=phi1eb}
C {devices/ipin.sym} -300 540 0 0 {name=p19 lab=vicm}
T {control stage: a PMOS pair compares the sensed level with vr, so a supply move leaves the balance} 0 -10 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 100 0 0 {name=MT ng=8 m=1 w=64u l=1u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 130 0 0 {name=l_XMT_d lab=ct}
C {devices/lab_pin.sym} 60 100 0 1 {name=l_XMT_g lab=vbp}
C {devices/lab_pin.sym} 100 70 0 0 {name=l_XMT_s lab=vdd}
C {devices/lab_pin.sym} 100 100 0 0 {name=l_XMT_b lab=vdd}
T {8 bias units} 40 145 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MC ng=8 m=1 w=32u l=1u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 0 {name=l_XMC_d lab=cmn}
C {devices/lab_pin.sym} 380 100 0 1 {name=l_XMC_g lab=cmc}
C {devices/lab_pin.sym} 420 70 0 0 {name=l_XMC_s lab=ct}
C {devices/lab_pin.sym} 420 100 0 0 {name=l_XMC_b lab=ct}
T {sense side, deep weak inversion for gm} 360 145 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 100 0 0 {name=MR ng=8 m=1 w=32u l=1u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 130 0 0 {name=l_XMR_d lab=dr}
C {devices/lab_pin.sym} 700 100 0 1 {name=l_XMR_g lab=vr}
C {devices/lab_pin.sym} 740 70 0 0 {name=l_XMR_s lab=ct}
C {devices/lab_pin.sym} 740 100 0 0 {name=l_XMR_b lab=ct}
T {as XMC, on the refresh level} 680 145 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 100 0 0 {name=MD ng=6 m=1 w=12u l=1u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 70 0 0 {name=l_XMD_d lab=cmn}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l_XMD_g lab=cmn}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l_XMD_s lab=vss}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l_XMD_b lab=vss}
T {a quarter of the controlled load} 1000 145 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 100 0 0 {name=MDR ng=6 m=1 w=12u l=1u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 70 0 0 {name=l_XMDR_d lab=dr}
C {devices/lab_pin.sym} 1340 100 0 1 {name=l_XMDR_g lab=dr}
C {devices/lab_pin.sym} 1380 130 0 0 {name=l_XMDR_s lab=vss}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l_XMDR_b lab=vss}
T {as XMD, so both sides of the pair see the same drain} 1320 145 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 100 0 0 {name=MDR2 ng=6 m=1 w=12u l=1u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 70 0 0 {name=l_XMDR2_d lab=cmn}
C {devices/lab_pin.sym} 1660 100 0 1 {name=l_XMDR2_g lab=dr}
C {devices/lab_pin.sym} 1700 130 0 0 {name=l_XMDR2_s lab=vss}
C {devices/lab_pin.sym} 1700 100 0 0 {name=l_XMDR2_b lab=vss}
T {takes XMR's current back out of cmn: XMD carries XMS plus the difference of the pair, so the loop gain
of both halves holds the balance within a few mV over the corners} 1640 145 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 100 0 0 {name=MS ng=3 m=1 w=24.3u l=1u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l_XMS_d lab=msd}
C {devices/lab_pin.sym} 1980 100 0 1 {name=l_XMS_g lab=vbp}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l_XMS_s lab=vdd}
C {devices/lab_pin.sym} 2020 100 0 0 {name=l_XMS_b lab=vdd}
T {the controlled load's share at balance, about 3 bias units; set where the output common mode
of the drawn layout is centred between slow_cold and fast_hot} 1960 145 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 100 0 0 {name=MSC ng=4 m=1 w=18u l=0.5u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2340 130 0 0 {name=l_XMSC_d lab=cmn}
C {devices/lab_pin.sym} 2300 100 0 1 {name=l_XMSC_g lab=vicm}
C {devices/lab_pin.sym} 2340 70 0 0 {name=l_XMSC_s lab=msd}
C {devices/lab_pin.sym} 2340 100 0 0 {name=l_XMSC_b lab=msd}
T {input pair replica at the pair's density: XMS sees the tail's drain voltage, so its share follows the tail} 2280 145 0 0 0.18 0.18 {}
T {refresh level, from ground} 0 210 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 320 0 0 {name=MBP ng=1 m=1 w=8u l=1u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 350 0 0 {name=l_XMBP_d lab=vr}
C {devices/lab_pin.sym} 60 320 0 1 {name=l_XMBP_g lab=vbp}
C {devices/lab_pin.sym} 100 290 0 0 {name=l_XMBP_s lab=vdd}
C {devices/lab_pin.sym} 100 320 0 0 {name=l_XMBP_b lab=vdd}
T {one bias unit} 40 365 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 400 320 0 0 {name=Rvr w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 290 0 0 {name=l_XRvr_p lab=vr}
C {devices/lab_pin.sym} 400 350 0 0 {name=l_XRvr_m lab=vss}
T {vr near 0.15 V: its rise with temperature offsets the fall of the pair's Vgs, so ct keeps XMT in saturation} 360 365 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 320 0 0 {name=Cvr m=1 w=10u l=10u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1040 290 0 0 {name=l_XCvr_c0 lab=vr}
C {devices/lab_pin.sym} 1040 350 0 0 {name=l_XCvr_c1 lab=vss}
T {150 fF to ground: keeps the end-of-phi2 kickback off vr} 1000 365 0 0 0.18 0.18 {}
T {refresh in phi2} 0 430 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 540 0 0 {name=M1 ng=1 m=1 w=0.5u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 510 0 0 {name=l_XM1_d lab=rp1}
C {devices/lab_pin.sym} 60 540 0 1 {name=l_XM1_g lab=phi2}
C {devices/lab_pin.sym} 100 570 0 0 {name=l_XM1_s lab=vcm}
C {devices/lab_pin.sym} 100 540 0 0 {name=l_XM1_b lab=vss}
T {small: the refresh only has to settle over many cycles} 40 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 540 0 0 {name=M2 ng=1 m=1 w=1u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l_XM2_d lab=rp1}
C {devices/lab_pin.sym} 380 540 0 1 {name=l_XM2_g lab=phi2b}
C {devices/lab_pin.sym} 420 510 0 0 {name=l_XM2_s lab=vcm}
C {devices/lab_pin.sym} 420 540 0 0 {name=l_XM2_b lab=vdd}
T {twice the NMOS} 360 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 540 0 0 {name=M3 ng=1 m=1 w=0.5u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 510 0 0 {name=l_XM3_d lab=rp2}
C {devices/lab_pin.sym} 700 540 0 1 {name=l_XM3_g lab=phi2}
C {devices/lab_pin.sym} 740 570 0 0 {name=l_XM3_s lab=vr}
C {devices/lab_pin.sym} 740 540 0 0 {name=l_XM3_b lab=vss}
T {as XM1} 680 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 540 0 0 {name=M4 ng=1 m=1 w=1u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l_XM4_d lab=rp2}
C {devices/lab_pin.sym} 1020 540 0 1 {name=l_XM4_g lab=phi2b}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l_XM4_s lab=vr}
C {devices/lab_pin.sym} 1060 540 0 0 {name=l_XM4_b lab=vdd}
T {as XM2} 1000 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 540 0 0 {name=M5 ng=1 m=1 w=0.5u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 510 0 0 {name=l_XM5_d lab=rn1}
C {devices/lab_pin.sym} 1340 540 0 1 {name=l_XM5_g lab=phi2}
C {devices/lab_pin.sym} 1380 570 0 0 {name=l_XM5_s lab=vcm}
C {devices/lab_pin.sym} 1380 540 0 0 {name=l_XM5_b lab=vss}
T {as XM1} 1320 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 540 0 0 {name=M6 ng=1 m=1 w=1u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 570 0 0 {name=l_XM6_d lab=rn1}
C {devices/lab_pin.sym} 1660 540 0 1 {name=l_XM6_g lab=phi2b}
C {devices/lab_pin.sym} 1700 510 0 0 {name=l_XM6_s lab=vcm}
C {devices/lab_pin.sym} 1700 540 0 0 {name=l_XM6_b lab=vdd}
T {as XM2} 1640 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 760 0 0 {name=M7 ng=1 m=1 w=0.5u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 730 0 0 {name=l_XM7_d lab=rn2}
C {devices/lab_pin.sym} 60 760 0 1 {name=l_XM7_g lab=phi2}
C {devices/lab_pin.sym} 100 790 0 0 {name=l_XM7_s lab=vr}
C {devices/lab_pin.sym} 100 760 0 0 {name=l_XM7_b lab=vss}
T {as XM1} 40 805 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 760 0 0 {name=M8 ng=1 m=1 w=1u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 790 0 0 {name=l_XM8_d lab=rn2}
C {devices/lab_pin.sym} 380 760 0 1 {name=l_XM8_g lab=phi2b}
C {devices/lab_pin.sym} 420 730 0 0 {name=l_XM8_s lab=vr}
C {devices/lab_pin.sym} 420 760 0 0 {name=l_XM8_b lab=vdd}
T {as XM2} 360 805 0 0 0.18 0.18 {}
T {charge sharing in phi1} 0 1090 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1200 0 0 {name=M9 ng=1 m=1 w=0.5u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 1170 0 0 {name=l_XM9_d lab=rp1}
C {devices/lab_pin.sym} 60 1200 0 1 {name=l_XM9_g lab=phi1e}
C {devices/lab_pin.sym} 100 1230 0 0 {name=l_XM9_s lab=outp}
C {devices/lab_pin.sym} 100 1200 0 0 {name=l_XM9_b lab=vss}
T {opens with phi1e, before the summing-node resets disturb the outputs} 40 1245 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M10 ng=1 m=1 w=1u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l_XM10_d lab=rp1}
C {devices/lab_pin.sym} 380 1200 0 1 {name=l_XM10_g lab=phi1eb}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l_XM10_s lab=outp}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l_XM10_b lab=vdd}
T {twice XM9} 360 1245 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1200 0 0 {name=M13 ng=1 m=1 w=0.5u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1170 0 0 {name=l_XM13_d lab=rn1}
C {devices/lab_pin.sym} 700 1200 0 1 {name=l_XM13_g lab=phi1e}
C {devices/lab_pin.sym} 740 1230 0 0 {name=l_XM13_s lab=outn}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l_XM13_b lab=vss}
T {as XM9} 680 1245 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1200 0 0 {name=M14 ng=1 m=1 w=1u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l_XM14_d lab=rn1}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l_XM14_g lab=phi1eb}
C {devices/lab_pin.sym} 1060 1170 0 0 {name=l_XM14_s lab=outn}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l_XM14_b lab=vdd}
T {as XM10} 1000 1245 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1200 0 0 {name=M11 ng=1 m=1 w=0.5u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1170 0 0 {name=l_XM11_d lab=rp2}
C {devices/lab_pin.sym} 1340 1200 0 1 {name=l_XM11_g lab=phi1}
C {devices/lab_pin.sym} 1380 1230 0 0 {name=l_XM11_s lab=cmc}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l_XM11_b lab=vss}
T {the only switches on cmc, small for little charge injection, and opened after XM9} 1320 1245 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1200 0 0 {name=M12 ng=1 m=1 w=1u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1230 0 0 {name=l_XM12_d lab=rp2}
C {devices/lab_pin.sym} 1660 1200 0 1 {name=l_XM12_g lab=phi1b}
C {devices/lab_pin.sym} 1700 1170 0 0 {name=l_XM12_s lab=cmc}
C {devices/lab_pin.sym} 1700 1200 0 0 {name=l_XM12_b lab=vdd}
T {as XM10} 1640 1245 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1420 0 0 {name=M15 ng=1 m=1 w=0.5u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 1390 0 0 {name=l_XM15_d lab=rn2}
C {devices/lab_pin.sym} 60 1420 0 1 {name=l_XM15_g lab=phi1}
C {devices/lab_pin.sym} 100 1450 0 0 {name=l_XM15_s lab=cmc}
C {devices/lab_pin.sym} 100 1420 0 0 {name=l_XM15_b lab=vss}
T {as XM11} 40 1465 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1420 0 0 {name=M16 ng=1 m=1 w=1u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1450 0 0 {name=l_XM16_d lab=rn2}
C {devices/lab_pin.sym} 380 1420 0 1 {name=l_XM16_g lab=phi1b}
C {devices/lab_pin.sym} 420 1390 0 0 {name=l_XM16_s lab=cmc}
C {devices/lab_pin.sym} 420 1420 0 0 {name=l_XM16_b lab=vdd}
T {as XM10} 360 1465 0 0 0.18 0.18 {}
