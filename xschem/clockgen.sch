v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two-phase non-overlapping clock generator} 0 -260 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=cal}
C {devices/opin.sym} -300 120 0 0 {name=p5 lab=phi1}
C {devices/opin.sym} -300 150 0 0 {name=p6 lab=phi1b}
C {devices/opin.sym} -300 180 0 0 {name=p7 lab=phi1e}
C {devices/opin.sym} -300 210 0 0 {name=p8 lab=phi1eb}
C {devices/opin.sym} -300 240 0 0 {name=p9 lab=phi2}
C {devices/opin.sym} -300 270 0 0 {name=p10 lab=phi2b}
C {devices/opin.sym} -300 300 0 0 {name=p11 lab=phi2e}
C {devices/opin.sym} -300 330 0 0 {name=p12 lab=phi2eb}
C {devices/opin.sym} -300 360 0 0 {name=p13 lab=phis}
C {devices/opin.sym} -300 390 0 0 {name=p14 lab=phisb}
C {devices/opin.sym} -300 420 0 0 {name=p15 lab=phicm}
C {devices/opin.sym} -300 450 0 0 {name=p16 lab=phicmb}
C {devices/opin.sym} -300 480 0 0 {name=p17 lab=c9}
C {devices/opin.sym} -300 510 0 0 {name=p18 lab=c17}
T {clock input buffer} 0 -10 0 0 0.35 0.35 {}
C {inv_2.sym} 250 140 0 0 {name=XIN1}
C {devices/lab_pin.sym} 90 120 0 1 {name=l_XIN1_vdd lab=vdd}
C {devices/lab_pin.sym} 90 140 0 1 {name=l_XIN1_vss lab=vss}
C {devices/lab_pin.sym} 90 160 0 1 {name=l_XIN1_a lab=clk}
C {devices/lab_pin.sym} 410 120 0 0 {name=l_XIN1_y lab=clkn}
C {inv_2.sym} 890 140 0 0 {name=XIN2}
C {devices/lab_pin.sym} 730 120 0 1 {name=l_XIN2_vdd lab=vdd}
C {devices/lab_pin.sym} 730 140 0 1 {name=l_XIN2_vss lab=vss}
C {devices/lab_pin.sym} 730 160 0 1 {name=l_XIN2_a lab=clkn}
C {devices/lab_pin.sym} 1050 120 0 0 {name=l_XIN2_y lab=tap0}
T {delay chain} 0 870 0 0 0.35 0.35 {}
T {Every tap is taken from the one before it, so the edge order and the gaps hold at every corner.
The first tap is two gate delays alone, about 0.5 ns after clk.} 400 860 0 0 0.2 0.2 {}
C {inv_2.sym} 250 1020 0 0 {name=XA1}
C {devices/lab_pin.sym} 90 1000 0 1 {name=l_XA1_vdd lab=vdd}
C {devices/lab_pin.sym} 90 1020 0 1 {name=l_XA1_vss lab=vss}
C {devices/lab_pin.sym} 90 1040 0 1 {name=l_XA1_a lab=tap0}
C {devices/lab_pin.sym} 410 1000 0 0 {name=l_XA1_y lab=ra1}
C {inv_2.sym} 890 1020 0 0 {name=XB1}
C {devices/lab_pin.sym} 730 1000 0 1 {name=l_XB1_vdd lab=vdd}
C {devices/lab_pin.sym} 730 1020 0 1 {name=l_XB1_vss lab=vss}
C {devices/lab_pin.sym} 730 1040 0 1 {name=l_XB1_a lab=ra1}
C {devices/lab_pin.sym} 1050 1000 0 0 {name=l_XB1_y lab=tap1}
C {inv_2.sym} 1530 1020 0 0 {name=XA2}
C {devices/lab_pin.sym} 1370 1000 0 1 {name=l_XA2_vdd lab=vdd}
C {devices/lab_pin.sym} 1370 1020 0 1 {name=l_XA2_vss lab=vss}
C {devices/lab_pin.sym} 1370 1040 0 1 {name=l_XA2_a lab=tap1}
C {devices/lab_pin.sym} 1690 1000 0 0 {name=l_XA2_y lab=ra2}
C {sg13g2_pr/rppd.sym} 1040 980 0 0 {name=R2 w=0.5u l=28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 950 0 0 {name=l_XR2_p lab=ra2}
C {devices/lab_pin.sym} 1040 1010 0 0 {name=l_XR2_m lab=rc2}
T {15 kOhm, tap 2 ns after clk} 1000 1025 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1360 980 0 0 {name=C2 m=1 w=8.1u l=8.1u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1360 950 0 0 {name=l_XC2_c0 lab=rc2}
C {devices/lab_pin.sym} 1360 1010 0 0 {name=l_XC2_c1 lab=vss}
T {100 fF, sets the delay with the resistor} 1320 1025 0 0 0.18 0.18 {}
C {inv_2.sym} 1530 1680 0 0 {name=XB2}
C {devices/lab_pin.sym} 1370 1660 0 1 {name=l_XB2_vdd lab=vdd}
C {devices/lab_pin.sym} 1370 1680 0 1 {name=l_XB2_vss lab=vss}
C {devices/lab_pin.sym} 1370 1700 0 1 {name=l_XB2_a lab=rc2}
C {devices/lab_pin.sym} 1690 1660 0 0 {name=l_XB2_y lab=tap2}
C {inv_2.sym} 250 2340 0 0 {name=XA3}
C {devices/lab_pin.sym} 90 2320 0 1 {name=l_XA3_vdd lab=vdd}
C {devices/lab_pin.sym} 90 2340 0 1 {name=l_XA3_vss lab=vss}
C {devices/lab_pin.sym} 90 2360 0 1 {name=l_XA3_a lab=tap2}
C {devices/lab_pin.sym} 410 2320 0 0 {name=l_XA3_y lab=ra3}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=R3 w=0.5u l=68u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l_XR3_p lab=ra3}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l_XR3_m lab=rc3}
T {35 kOhm, tap 5 ns after clk} 360 1245 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 720 1200 0 0 {name=C3 m=1 w=8.1u l=8.1u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l_XC3_c0 lab=rc3}
C {devices/lab_pin.sym} 720 1230 0 0 {name=l_XC3_c1 lab=vss}
T {100 fF, sets the delay with the resistor} 680 1245 0 0 0.18 0.18 {}
C {inv_2.sym} 250 3000 0 0 {name=XB3}
C {devices/lab_pin.sym} 90 2980 0 1 {name=l_XB3_vdd lab=vdd}
C {devices/lab_pin.sym} 90 3000 0 1 {name=l_XB3_vss lab=vss}
C {devices/lab_pin.sym} 90 3020 0 1 {name=l_XB3_a lab=rc3}
C {devices/lab_pin.sym} 410 2980 0 0 {name=l_XB3_y lab=tap3}
C {inv_2.sym} 890 3000 0 0 {name=XA4}
C {devices/lab_pin.sym} 730 2980 0 1 {name=l_XA4_vdd lab=vdd}
C {devices/lab_pin.sym} 730 3000 0 1 {name=l_XA4_vss lab=vss}
C {devices/lab_pin.sym} 730 3020 0 1 {name=l_XA4_a lab=tap3}
C {devices/lab_pin.sym} 1050 2980 0 0 {name=l_XA4_y lab=ra4}
C {sg13g2_pr/rppd.sym} 1680 1200 0 0 {name=R4 w=0.5u l=61u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 1170 0 0 {name=l_XR4_p lab=ra4}
C {devices/lab_pin.sym} 1680 1230 0 0 {name=l_XR4_m lab=rc4}
T {32 kOhm, tap 8.5 ns after clk} 1640 1245 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 80 1420 0 0 {name=C4 m=1 w=8.1u l=8.1u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 80 1390 0 0 {name=l_XC4_c0 lab=rc4}
C {devices/lab_pin.sym} 80 1450 0 0 {name=l_XC4_c1 lab=vss}
T {100 fF, sets the delay with the resistor} 40 1465 0 0 0.18 0.18 {}
C {inv_2.sym} 890 3660 0 0 {name=XB4}
C {devices/lab_pin.sym} 730 3640 0 1 {name=l_XB4_vdd lab=vdd}
C {devices/lab_pin.sym} 730 3660 0 1 {name=l_XB4_vss lab=vss}
C {devices/lab_pin.sym} 730 3680 0 1 {name=l_XB4_a lab=rc4}
C {devices/lab_pin.sym} 1050 3640 0 0 {name=l_XB4_y lab=tap4}
T {phase decoding} 0 4390 0 0 0.35 0.35 {}
C {nand2_2.sym} 250 4550 0 0 {name=XG1E}
C {devices/lab_pin.sym} 90 4520 0 1 {name=l_XG1E_vdd lab=vdd}
C {devices/lab_pin.sym} 90 4540 0 1 {name=l_XG1E_vss lab=vss}
C {devices/lab_pin.sym} 90 4560 0 1 {name=l_XG1E_a lab=tap3}
C {devices/lab_pin.sym} 90 4580 0 1 {name=l_XG1E_b lab=tap1}
C {devices/lab_pin.sym} 410 4520 0 0 {name=l_XG1E_y lab=p1e_n}
C {nand2_2.sym} 890 4550 0 0 {name=XG1}
C {devices/lab_pin.sym} 730 4520 0 1 {name=l_XG1_vdd lab=vdd}
C {devices/lab_pin.sym} 730 4540 0 1 {name=l_XG1_vss lab=vss}
C {devices/lab_pin.sym} 730 4560 0 1 {name=l_XG1_a lab=tap3}
C {devices/lab_pin.sym} 730 4580 0 1 {name=l_XG1_b lab=tap2}
C {devices/lab_pin.sym} 1050 4520 0 0 {name=l_XG1_y lab=p1_n}
C {nor2_2.sym} 1530 4550 0 0 {name=XG2E}
C {devices/lab_pin.sym} 1370 4520 0 1 {name=l_XG2E_vdd lab=vdd}
C {devices/lab_pin.sym} 1370 4540 0 1 {name=l_XG2E_vss lab=vss}
C {devices/lab_pin.sym} 1370 4560 0 1 {name=l_XG2E_a lab=tap1}
C {devices/lab_pin.sym} 1370 4580 0 1 {name=l_XG2E_b lab=tap4}
C {devices/lab_pin.sym} 1690 4520 0 0 {name=l_XG2E_y lab=p2e}
C {nor2_2.sym} 250 5210 0 0 {name=XG2}
C {devices/lab_pin.sym} 90 5180 0 1 {name=l_XG2_vdd lab=vdd}
C {devices/lab_pin.sym} 90 5200 0 1 {name=l_XG2_vss lab=vss}
C {devices/lab_pin.sym} 90 5220 0 1 {name=l_XG2_a lab=tap2}
C {devices/lab_pin.sym} 90 5240 0 1 {name=l_XG2_b lab=tap4}
C {devices/lab_pin.sym} 410 5180 0 0 {name=l_XG2_y lab=p2}
C {inv_2.sym} 890 5200 0 0 {name=XGC}
C {devices/lab_pin.sym} 730 5180 0 1 {name=l_XGC_vdd lab=vdd}
C {devices/lab_pin.sym} 730 5200 0 1 {name=l_XGC_vss lab=vss}
C {devices/lab_pin.sym} 730 5220 0 1 {name=l_XGC_a lab=cal}
C {devices/lab_pin.sym} 1050 5180 0 0 {name=l_XGC_y lab=cal_n}
C {inv_2.sym} 1530 5200 0 0 {name=XGP}
C {devices/lab_pin.sym} 1370 5180 0 1 {name=l_XGP_vdd lab=vdd}
C {devices/lab_pin.sym} 1370 5200 0 1 {name=l_XGP_vss lab=vss}
C {devices/lab_pin.sym} 1370 5220 0 1 {name=l_XGP_a lab=p1_n}
C {devices/lab_pin.sym} 1690 5180 0 0 {name=l_XGP_y lab=p1}
C {nand2_2.sym} 250 5870 0 0 {name=XGS}
C {devices/lab_pin.sym} 90 5840 0 1 {name=l_XGS_vdd lab=vdd}
C {devices/lab_pin.sym} 90 5860 0 1 {name=l_XGS_vss lab=vss}
C {devices/lab_pin.sym} 90 5880 0 1 {name=l_XGS_a lab=p1}
C {devices/lab_pin.sym} 90 5900 0 1 {name=l_XGS_b lab=cal_n}
C {devices/lab_pin.sym} 410 5840 0 0 {name=l_XGS_y lab=ps_n}
C {nor2_2.sym} 890 5870 0 0 {name=XGM}
C {devices/lab_pin.sym} 730 5840 0 1 {name=l_XGM_vdd lab=vdd}
C {devices/lab_pin.sym} 730 5860 0 1 {name=l_XGM_vss lab=vss}
C {devices/lab_pin.sym} 730 5880 0 1 {name=l_XGM_a lab=p2}
C {devices/lab_pin.sym} 730 5900 0 1 {name=l_XGM_b lab=cal}
C {devices/lab_pin.sym} 1050 5840 0 0 {name=l_XGM_y lab=pcm_n}
C {inv_2.sym} 1530 5860 0 0 {name=XG2N}
C {devices/lab_pin.sym} 1370 5840 0 1 {name=l_XG2N_vdd lab=vdd}
C {devices/lab_pin.sym} 1370 5860 0 1 {name=l_XG2N_vss lab=vss}
C {devices/lab_pin.sym} 1370 5880 0 1 {name=l_XG2N_a lab=p2}
C {devices/lab_pin.sym} 1690 5840 0 0 {name=l_XG2N_y lab=p2_n}
C {inv_2.sym} 250 6520 0 0 {name=XG2EN}
C {devices/lab_pin.sym} 90 6500 0 1 {name=l_XG2EN_vdd lab=vdd}
C {devices/lab_pin.sym} 90 6520 0 1 {name=l_XG2EN_vss lab=vss}
C {devices/lab_pin.sym} 90 6540 0 1 {name=l_XG2EN_a lab=p2e}
C {devices/lab_pin.sym} 410 6500 0 0 {name=l_XG2EN_y lab=p2e_n}
T {phi1 and phi1e drivers} 0 7250 0 0 0.35 0.35 {}
C {clkinv_8.sym} 250 7400 0 0 {name=XP1A}
C {devices/lab_pin.sym} 90 7380 0 1 {name=l_XP1A_vdd lab=vdd}
C {devices/lab_pin.sym} 90 7400 0 1 {name=l_XP1A_vss lab=vss}
C {devices/lab_pin.sym} 90 7420 0 1 {name=l_XP1A_a lab=p1_n}
C {devices/lab_pin.sym} 410 7380 0 0 {name=l_XP1A_y lab=phi1}
C {inv_2.sym} 890 7400 0 0 {name=XP1B}
C {devices/lab_pin.sym} 730 7380 0 1 {name=l_XP1B_vdd lab=vdd}
C {devices/lab_pin.sym} 730 7400 0 1 {name=l_XP1B_vss lab=vss}
C {devices/lab_pin.sym} 730 7420 0 1 {name=l_XP1B_a lab=p1_n}
C {devices/lab_pin.sym} 1050 7380 0 0 {name=l_XP1B_y lab=p1_pre}
C {clkinv_8.sym} 1530 7400 0 0 {name=XP1C}
C {devices/lab_pin.sym} 1370 7380 0 1 {name=l_XP1C_vdd lab=vdd}
C {devices/lab_pin.sym} 1370 7400 0 1 {name=l_XP1C_vss lab=vss}
C {devices/lab_pin.sym} 1370 7420 0 1 {name=l_XP1C_a lab=p1_pre}
C {devices/lab_pin.sym} 1690 7380 0 0 {name=l_XP1C_y lab=phi1b}
C {clkinv_4.sym} 250 8060 0 0 {name=XP1EA}
C {devices/lab_pin.sym} 90 8040 0 1 {name=l_XP1EA_vdd lab=vdd}
C {devices/lab_pin.sym} 90 8060 0 1 {name=l_XP1EA_vss lab=vss}
C {devices/lab_pin.sym} 90 8080 0 1 {name=l_XP1EA_a lab=p1e_n}
C {devices/lab_pin.sym} 410 8040 0 0 {name=l_XP1EA_y lab=phi1e}
C {inv_2.sym} 890 8060 0 0 {name=XP1EB}
C {devices/lab_pin.sym} 730 8040 0 1 {name=l_XP1EB_vdd lab=vdd}
C {devices/lab_pin.sym} 730 8060 0 1 {name=l_XP1EB_vss lab=vss}
C {devices/lab_pin.sym} 730 8080 0 1 {name=l_XP1EB_a lab=p1e_n}
C {devices/lab_pin.sym} 1050 8040 0 0 {name=l_XP1EB_y lab=p1e_pre}
C {clkinv_4.sym} 1530 8060 0 0 {name=XP1EC}
C {devices/lab_pin.sym} 1370 8040 0 1 {name=l_XP1EC_vdd lab=vdd}
C {devices/lab_pin.sym} 1370 8060 0 1 {name=l_XP1EC_vss lab=vss}
C {devices/lab_pin.sym} 1370 8080 0 1 {name=l_XP1EC_a lab=p1e_pre}
C {devices/lab_pin.sym} 1690 8040 0 0 {name=l_XP1EC_y lab=phi1eb}
T {phi2 and phi2e drivers} 0 8790 0 0 0.35 0.35 {}
C {clkinv_8.sym} 250 8940 0 0 {name=XP2A}
C {devices/lab_pin.sym} 90 8920 0 1 {name=l_XP2A_vdd lab=vdd}
C {devices/lab_pin.sym} 90 8940 0 1 {name=l_XP2A_vss lab=vss}
C {devices/lab_pin.sym} 90 8960 0 1 {name=l_XP2A_a lab=p2_n}
C {devices/lab_pin.sym} 410 8920 0 0 {name=l_XP2A_y lab=phi2}
C {clkinv_8.sym} 890 8940 0 0 {name=XP2B}
C {devices/lab_pin.sym} 730 8920 0 1 {name=l_XP2B_vdd lab=vdd}
C {devices/lab_pin.sym} 730 8940 0 1 {name=l_XP2B_vss lab=vss}
C {devices/lab_pin.sym} 730 8960 0 1 {name=l_XP2B_a lab=p2}
C {devices/lab_pin.sym} 1050 8920 0 0 {name=l_XP2B_y lab=phi2b}
C {clkinv_4.sym} 1530 8940 0 0 {name=XP2EA}
C {devices/lab_pin.sym} 1370 8920 0 1 {name=l_XP2EA_vdd lab=vdd}
C {devices/lab_pin.sym} 1370 8940 0 1 {name=l_XP2EA_vss lab=vss}
C {devices/lab_pin.sym} 1370 8960 0 1 {name=l_XP2EA_a lab=p2e_n}
C {devices/lab_pin.sym} 1690 8920 0 0 {name=l_XP2EA_y lab=phi2e}
C {clkinv_4.sym} 250 9600 0 0 {name=XP2EB}
C {devices/lab_pin.sym} 90 9580 0 1 {name=l_XP2EB_vdd lab=vdd}
C {devices/lab_pin.sym} 90 9600 0 1 {name=l_XP2EB_vss lab=vss}
C {devices/lab_pin.sym} 90 9620 0 1 {name=l_XP2EB_a lab=p2e}
C {devices/lab_pin.sym} 410 9580 0 0 {name=l_XP2EB_y lab=phi2eb}
T {sampling and bottom-plate phases} 0 10330 0 0 0.35 0.35 {}
C {clkinv_4.sym} 250 10480 0 0 {name=XPSA}
C {devices/lab_pin.sym} 90 10460 0 1 {name=l_XPSA_vdd lab=vdd}
C {devices/lab_pin.sym} 90 10480 0 1 {name=l_XPSA_vss lab=vss}
C {devices/lab_pin.sym} 90 10500 0 1 {name=l_XPSA_a lab=ps_n}
C {devices/lab_pin.sym} 410 10460 0 0 {name=l_XPSA_y lab=phis}
C {inv_2.sym} 890 10480 0 0 {name=XPSB}
C {devices/lab_pin.sym} 730 10460 0 1 {name=l_XPSB_vdd lab=vdd}
C {devices/lab_pin.sym} 730 10480 0 1 {name=l_XPSB_vss lab=vss}
C {devices/lab_pin.sym} 730 10500 0 1 {name=l_XPSB_a lab=ps_n}
C {devices/lab_pin.sym} 1050 10460 0 0 {name=l_XPSB_y lab=ps_pre}
C {clkinv_4.sym} 1530 10480 0 0 {name=XPSC}
C {devices/lab_pin.sym} 1370 10460 0 1 {name=l_XPSC_vdd lab=vdd}
C {devices/lab_pin.sym} 1370 10480 0 1 {name=l_XPSC_vss lab=vss}
C {devices/lab_pin.sym} 1370 10500 0 1 {name=l_XPSC_a lab=ps_pre}
C {devices/lab_pin.sym} 1690 10460 0 0 {name=l_XPSC_y lab=phisb}
C {clkinv_4.sym} 250 11140 0 0 {name=XPMA}
C {devices/lab_pin.sym} 90 11120 0 1 {name=l_XPMA_vdd lab=vdd}
C {devices/lab_pin.sym} 90 11140 0 1 {name=l_XPMA_vss lab=vss}
C {devices/lab_pin.sym} 90 11160 0 1 {name=l_XPMA_a lab=pcm_n}
C {devices/lab_pin.sym} 410 11120 0 0 {name=l_XPMA_y lab=phicm}
C {inv_2.sym} 890 11140 0 0 {name=XPMB}
C {devices/lab_pin.sym} 730 11120 0 1 {name=l_XPMB_vdd lab=vdd}
C {devices/lab_pin.sym} 730 11140 0 1 {name=l_XPMB_vss lab=vss}
C {devices/lab_pin.sym} 730 11160 0 1 {name=l_XPMB_a lab=pcm_n}
C {devices/lab_pin.sym} 1050 11120 0 0 {name=l_XPMB_y lab=pcm_pre}
C {clkinv_16.sym} 1530 11140 0 0 {name=XPMC}
C {devices/lab_pin.sym} 1370 11120 0 1 {name=l_XPMC_vdd lab=vdd}
C {devices/lab_pin.sym} 1370 11140 0 1 {name=l_XPMC_vss lab=vss}
C {devices/lab_pin.sym} 1370 11160 0 1 {name=l_XPMC_a lab=pcm_pre}
C {devices/lab_pin.sym} 1690 11120 0 0 {name=l_XPMC_y lab=phicmb}
T {comparator clocks} 0 11870 0 0 0.35 0.35 {}
C {inv_2.sym} 250 12020 0 0 {name=XC9A}
C {devices/lab_pin.sym} 90 12000 0 1 {name=l_XC9A_vdd lab=vdd}
C {devices/lab_pin.sym} 90 12020 0 1 {name=l_XC9A_vss lab=vss}
C {devices/lab_pin.sym} 90 12040 0 1 {name=l_XC9A_a lab=p1e_n}
C {devices/lab_pin.sym} 410 12000 0 0 {name=l_XC9A_y lab=c9_pre}
C {clkinv_8.sym} 890 12020 0 0 {name=XC9B}
C {devices/lab_pin.sym} 730 12000 0 1 {name=l_XC9B_vdd lab=vdd}
C {devices/lab_pin.sym} 730 12020 0 1 {name=l_XC9B_vss lab=vss}
C {devices/lab_pin.sym} 730 12040 0 1 {name=l_XC9B_a lab=c9_pre}
C {devices/lab_pin.sym} 1050 12000 0 0 {name=l_XC9B_y lab=c9}
C {inv_2.sym} 1530 12020 0 0 {name=XC17A}
C {devices/lab_pin.sym} 1370 12000 0 1 {name=l_XC17A_vdd lab=vdd}
C {devices/lab_pin.sym} 1370 12020 0 1 {name=l_XC17A_vss lab=vss}
C {devices/lab_pin.sym} 1370 12040 0 1 {name=l_XC17A_a lab=p2e_n}
C {devices/lab_pin.sym} 1690 12000 0 0 {name=l_XC17A_y lab=c17_pre}
C {clkinv_16.sym} 250 12680 0 0 {name=XC17B}
C {devices/lab_pin.sym} 90 12660 0 1 {name=l_XC17B_vdd lab=vdd}
C {devices/lab_pin.sym} 90 12680 0 1 {name=l_XC17B_vss lab=vss}
C {devices/lab_pin.sym} 90 12700 0 1 {name=l_XC17B_a lab=c17_pre}
C {devices/lab_pin.sym} 410 12660 0 0 {name=l_XC17B_y lab=c17}
