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
C {devices/lab_pin.sym} 250 110 0 0 {name=l_XIN1_vdd lab=vdd}
C {devices/lab_pin.sym} 250 170 0 0 {name=l_XIN1_vss lab=vss}
C {devices/lab_pin.sym} 210 140 0 0 {name=l_XIN1_a lab=clk}
C {devices/lab_pin.sym} 290 140 2 0 {name=l_XIN1_y lab=clkn}
C {inv_2.sym} 890 140 0 0 {name=XIN2}
C {devices/lab_pin.sym} 890 110 0 0 {name=l_XIN2_vdd lab=vdd}
C {devices/lab_pin.sym} 890 170 0 0 {name=l_XIN2_vss lab=vss}
C {devices/lab_pin.sym} 850 140 0 0 {name=l_XIN2_a lab=clkn}
C {devices/lab_pin.sym} 930 140 2 0 {name=l_XIN2_y lab=tap0}
T {delay chain} 0 870 0 0 0.35 0.35 {}
T {Every tap is taken from the one before it, so the edge order and the gaps hold at every corner.
The first tap is two gate delays alone, about 0.5 ns after clk.} 400 860 0 0 0.2 0.2 {}
C {inv_2.sym} 250 1020 0 0 {name=XA1}
C {devices/lab_pin.sym} 250 990 0 0 {name=l_XA1_vdd lab=vdd}
C {devices/lab_pin.sym} 250 1050 0 0 {name=l_XA1_vss lab=vss}
C {devices/lab_pin.sym} 210 1020 0 0 {name=l_XA1_a lab=tap0}
C {devices/lab_pin.sym} 290 1020 2 0 {name=l_XA1_y lab=ra1}
C {inv_2.sym} 890 1020 0 0 {name=XB1}
C {devices/lab_pin.sym} 890 990 0 0 {name=l_XB1_vdd lab=vdd}
C {devices/lab_pin.sym} 890 1050 0 0 {name=l_XB1_vss lab=vss}
C {devices/lab_pin.sym} 850 1020 0 0 {name=l_XB1_a lab=ra1}
C {devices/lab_pin.sym} 930 1020 2 0 {name=l_XB1_y lab=tap1}
C {inv_2.sym} 1530 1020 0 0 {name=XA2}
C {devices/lab_pin.sym} 1530 990 0 0 {name=l_XA2_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 1050 0 0 {name=l_XA2_vss lab=vss}
C {devices/lab_pin.sym} 1490 1020 0 0 {name=l_XA2_a lab=tap1}
C {devices/lab_pin.sym} 1570 1020 2 0 {name=l_XA2_y lab=ra2}
C {sg13g2_pr/rppd.sym} 1040 980 0 0 {name=R2 w=0.5u l=28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 950 0 0 {name=l_XR2_p lab=ra2}
C {devices/lab_pin.sym} 1040 1010 0 0 {name=l_XR2_m lab=rc2}
T {15 kOhm, tap 2 ns after clk} 1000 1025 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1360 980 0 0 {name=C2 m=1 w=8.1u l=8.1u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1360 950 0 0 {name=l_XC2_c0 lab=rc2}
C {devices/lab_pin.sym} 1360 1010 0 0 {name=l_XC2_c1 lab=vss}
T {100 fF, sets the delay with the resistor} 1320 1025 0 0 0.18 0.18 {}
C {inv_2.sym} 1530 1680 0 0 {name=XB2}
C {devices/lab_pin.sym} 1530 1650 0 0 {name=l_XB2_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 1710 0 0 {name=l_XB2_vss lab=vss}
C {devices/lab_pin.sym} 1490 1680 0 0 {name=l_XB2_a lab=rc2}
C {devices/lab_pin.sym} 1570 1680 2 0 {name=l_XB2_y lab=tap2}
C {inv_2.sym} 250 2340 0 0 {name=XA3}
C {devices/lab_pin.sym} 250 2310 0 0 {name=l_XA3_vdd lab=vdd}
C {devices/lab_pin.sym} 250 2370 0 0 {name=l_XA3_vss lab=vss}
C {devices/lab_pin.sym} 210 2340 0 0 {name=l_XA3_a lab=tap2}
C {devices/lab_pin.sym} 290 2340 2 0 {name=l_XA3_y lab=ra3}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=R3 w=0.5u l=68u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l_XR3_p lab=ra3}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l_XR3_m lab=rc3}
T {35 kOhm, tap 5 ns after clk} 360 1245 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 720 1200 0 0 {name=C3 m=1 w=8.1u l=8.1u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l_XC3_c0 lab=rc3}
C {devices/lab_pin.sym} 720 1230 0 0 {name=l_XC3_c1 lab=vss}
T {100 fF, sets the delay with the resistor} 680 1245 0 0 0.18 0.18 {}
C {inv_2.sym} 250 3000 0 0 {name=XB3}
C {devices/lab_pin.sym} 250 2970 0 0 {name=l_XB3_vdd lab=vdd}
C {devices/lab_pin.sym} 250 3030 0 0 {name=l_XB3_vss lab=vss}
C {devices/lab_pin.sym} 210 3000 0 0 {name=l_XB3_a lab=rc3}
C {devices/lab_pin.sym} 290 3000 2 0 {name=l_XB3_y lab=tap3}
C {inv_2.sym} 890 3000 0 0 {name=XA4}
C {devices/lab_pin.sym} 890 2970 0 0 {name=l_XA4_vdd lab=vdd}
C {devices/lab_pin.sym} 890 3030 0 0 {name=l_XA4_vss lab=vss}
C {devices/lab_pin.sym} 850 3000 0 0 {name=l_XA4_a lab=tap3}
C {devices/lab_pin.sym} 930 3000 2 0 {name=l_XA4_y lab=ra4}
C {sg13g2_pr/rppd.sym} 1680 1200 0 0 {name=R4 w=0.5u l=61u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 1170 0 0 {name=l_XR4_p lab=ra4}
C {devices/lab_pin.sym} 1680 1230 0 0 {name=l_XR4_m lab=rc4}
T {32 kOhm, tap 8.5 ns after clk} 1640 1245 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 80 1420 0 0 {name=C4 m=1 w=8.1u l=8.1u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 80 1390 0 0 {name=l_XC4_c0 lab=rc4}
C {devices/lab_pin.sym} 80 1450 0 0 {name=l_XC4_c1 lab=vss}
T {100 fF, sets the delay with the resistor} 40 1465 0 0 0.18 0.18 {}
C {inv_2.sym} 890 3660 0 0 {name=XB4}
C {devices/lab_pin.sym} 890 3630 0 0 {name=l_XB4_vdd lab=vdd}
C {devices/lab_pin.sym} 890 3690 0 0 {name=l_XB4_vss lab=vss}
C {devices/lab_pin.sym} 850 3660 0 0 {name=l_XB4_a lab=rc4}
C {devices/lab_pin.sym} 930 3660 2 0 {name=l_XB4_y lab=tap4}
T {phase decoding} 0 4390 0 0 0.35 0.35 {}
C {nand2_2.sym} 250 4550 0 0 {name=XG1E}
C {devices/lab_pin.sym} 250 4500 0 0 {name=l_XG1E_vdd lab=vdd}
C {devices/lab_pin.sym} 250 4600 0 0 {name=l_XG1E_vss lab=vss}
C {devices/lab_pin.sym} 190 4530 0 0 {name=l_XG1E_a lab=tap3}
C {devices/lab_pin.sym} 190 4570 0 0 {name=l_XG1E_b lab=tap1}
C {devices/lab_pin.sym} 310 4550 2 0 {name=l_XG1E_y lab=p1e_n}
C {nand2_2.sym} 890 4550 0 0 {name=XG1}
C {devices/lab_pin.sym} 890 4500 0 0 {name=l_XG1_vdd lab=vdd}
C {devices/lab_pin.sym} 890 4600 0 0 {name=l_XG1_vss lab=vss}
C {devices/lab_pin.sym} 830 4530 0 0 {name=l_XG1_a lab=tap3}
C {devices/lab_pin.sym} 830 4570 0 0 {name=l_XG1_b lab=tap2}
C {devices/lab_pin.sym} 950 4550 2 0 {name=l_XG1_y lab=p1_n}
C {nor2_2.sym} 1530 4550 0 0 {name=XG2E}
C {devices/lab_pin.sym} 1530 4500 0 0 {name=l_XG2E_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 4600 0 0 {name=l_XG2E_vss lab=vss}
C {devices/lab_pin.sym} 1470 4530 0 0 {name=l_XG2E_a lab=tap1}
C {devices/lab_pin.sym} 1470 4570 0 0 {name=l_XG2E_b lab=tap4}
C {devices/lab_pin.sym} 1590 4550 2 0 {name=l_XG2E_y lab=p2e}
C {nor2_2.sym} 250 5210 0 0 {name=XG2}
C {devices/lab_pin.sym} 250 5160 0 0 {name=l_XG2_vdd lab=vdd}
C {devices/lab_pin.sym} 250 5260 0 0 {name=l_XG2_vss lab=vss}
C {devices/lab_pin.sym} 190 5190 0 0 {name=l_XG2_a lab=tap2}
C {devices/lab_pin.sym} 190 5230 0 0 {name=l_XG2_b lab=tap4}
C {devices/lab_pin.sym} 310 5210 2 0 {name=l_XG2_y lab=p2}
C {inv_2.sym} 890 5200 0 0 {name=XGC}
C {devices/lab_pin.sym} 890 5170 0 0 {name=l_XGC_vdd lab=vdd}
C {devices/lab_pin.sym} 890 5230 0 0 {name=l_XGC_vss lab=vss}
C {devices/lab_pin.sym} 850 5200 0 0 {name=l_XGC_a lab=cal}
C {devices/lab_pin.sym} 930 5200 2 0 {name=l_XGC_y lab=cal_n}
C {inv_2.sym} 1530 5200 0 0 {name=XGP}
C {devices/lab_pin.sym} 1530 5170 0 0 {name=l_XGP_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 5230 0 0 {name=l_XGP_vss lab=vss}
C {devices/lab_pin.sym} 1490 5200 0 0 {name=l_XGP_a lab=p1_n}
C {devices/lab_pin.sym} 1570 5200 2 0 {name=l_XGP_y lab=p1}
C {nand2_2.sym} 250 5870 0 0 {name=XGS}
C {devices/lab_pin.sym} 250 5820 0 0 {name=l_XGS_vdd lab=vdd}
C {devices/lab_pin.sym} 250 5920 0 0 {name=l_XGS_vss lab=vss}
C {devices/lab_pin.sym} 190 5850 0 0 {name=l_XGS_a lab=p1}
C {devices/lab_pin.sym} 190 5890 0 0 {name=l_XGS_b lab=cal_n}
C {devices/lab_pin.sym} 310 5870 2 0 {name=l_XGS_y lab=ps_n}
C {nor2_2.sym} 890 5870 0 0 {name=XGM}
C {devices/lab_pin.sym} 890 5820 0 0 {name=l_XGM_vdd lab=vdd}
C {devices/lab_pin.sym} 890 5920 0 0 {name=l_XGM_vss lab=vss}
C {devices/lab_pin.sym} 830 5850 0 0 {name=l_XGM_a lab=p2}
C {devices/lab_pin.sym} 830 5890 0 0 {name=l_XGM_b lab=cal}
C {devices/lab_pin.sym} 950 5870 2 0 {name=l_XGM_y lab=pcm_n}
C {inv_2.sym} 1530 5860 0 0 {name=XG2N}
C {devices/lab_pin.sym} 1530 5830 0 0 {name=l_XG2N_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 5890 0 0 {name=l_XG2N_vss lab=vss}
C {devices/lab_pin.sym} 1490 5860 0 0 {name=l_XG2N_a lab=p2}
C {devices/lab_pin.sym} 1570 5860 2 0 {name=l_XG2N_y lab=p2_n}
C {inv_2.sym} 250 6520 0 0 {name=XG2EN}
C {devices/lab_pin.sym} 250 6490 0 0 {name=l_XG2EN_vdd lab=vdd}
C {devices/lab_pin.sym} 250 6550 0 0 {name=l_XG2EN_vss lab=vss}
C {devices/lab_pin.sym} 210 6520 0 0 {name=l_XG2EN_a lab=p2e}
C {devices/lab_pin.sym} 290 6520 2 0 {name=l_XG2EN_y lab=p2e_n}
T {phi1 and phi1e drivers} 0 7250 0 0 0.35 0.35 {}
C {clkinv_8.sym} 250 7400 0 0 {name=XP1A}
C {devices/lab_pin.sym} 250 7370 0 0 {name=l_XP1A_vdd lab=vdd}
C {devices/lab_pin.sym} 250 7430 0 0 {name=l_XP1A_vss lab=vss}
C {devices/lab_pin.sym} 210 7400 0 0 {name=l_XP1A_a lab=p1_n}
C {devices/lab_pin.sym} 290 7400 2 0 {name=l_XP1A_y lab=phi1}
C {inv_2.sym} 890 7400 0 0 {name=XP1B}
C {devices/lab_pin.sym} 890 7370 0 0 {name=l_XP1B_vdd lab=vdd}
C {devices/lab_pin.sym} 890 7430 0 0 {name=l_XP1B_vss lab=vss}
C {devices/lab_pin.sym} 850 7400 0 0 {name=l_XP1B_a lab=p1_n}
C {devices/lab_pin.sym} 930 7400 2 0 {name=l_XP1B_y lab=p1_pre}
C {clkinv_8.sym} 1530 7400 0 0 {name=XP1C}
C {devices/lab_pin.sym} 1530 7370 0 0 {name=l_XP1C_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 7430 0 0 {name=l_XP1C_vss lab=vss}
C {devices/lab_pin.sym} 1490 7400 0 0 {name=l_XP1C_a lab=p1_pre}
C {devices/lab_pin.sym} 1570 7400 2 0 {name=l_XP1C_y lab=phi1b}
C {clkinv_4.sym} 250 8060 0 0 {name=XP1EA}
C {devices/lab_pin.sym} 250 8030 0 0 {name=l_XP1EA_vdd lab=vdd}
C {devices/lab_pin.sym} 250 8090 0 0 {name=l_XP1EA_vss lab=vss}
C {devices/lab_pin.sym} 210 8060 0 0 {name=l_XP1EA_a lab=p1e_n}
C {devices/lab_pin.sym} 290 8060 2 0 {name=l_XP1EA_y lab=phi1e}
C {inv_2.sym} 890 8060 0 0 {name=XP1EB}
C {devices/lab_pin.sym} 890 8030 0 0 {name=l_XP1EB_vdd lab=vdd}
C {devices/lab_pin.sym} 890 8090 0 0 {name=l_XP1EB_vss lab=vss}
C {devices/lab_pin.sym} 850 8060 0 0 {name=l_XP1EB_a lab=p1e_n}
C {devices/lab_pin.sym} 930 8060 2 0 {name=l_XP1EB_y lab=p1e_pre}
C {clkinv_4.sym} 1530 8060 0 0 {name=XP1EC}
C {devices/lab_pin.sym} 1530 8030 0 0 {name=l_XP1EC_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 8090 0 0 {name=l_XP1EC_vss lab=vss}
C {devices/lab_pin.sym} 1490 8060 0 0 {name=l_XP1EC_a lab=p1e_pre}
C {devices/lab_pin.sym} 1570 8060 2 0 {name=l_XP1EC_y lab=phi1eb}
T {phi2 and phi2e drivers} 0 8790 0 0 0.35 0.35 {}
C {clkinv_8.sym} 250 8940 0 0 {name=XP2A}
C {devices/lab_pin.sym} 250 8910 0 0 {name=l_XP2A_vdd lab=vdd}
C {devices/lab_pin.sym} 250 8970 0 0 {name=l_XP2A_vss lab=vss}
C {devices/lab_pin.sym} 210 8940 0 0 {name=l_XP2A_a lab=p2_n}
C {devices/lab_pin.sym} 290 8940 2 0 {name=l_XP2A_y lab=phi2}
C {clkinv_8.sym} 890 8940 0 0 {name=XP2B}
C {devices/lab_pin.sym} 890 8910 0 0 {name=l_XP2B_vdd lab=vdd}
C {devices/lab_pin.sym} 890 8970 0 0 {name=l_XP2B_vss lab=vss}
C {devices/lab_pin.sym} 850 8940 0 0 {name=l_XP2B_a lab=p2}
C {devices/lab_pin.sym} 930 8940 2 0 {name=l_XP2B_y lab=phi2b}
C {clkinv_4.sym} 1530 8940 0 0 {name=XP2EA}
C {devices/lab_pin.sym} 1530 8910 0 0 {name=l_XP2EA_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 8970 0 0 {name=l_XP2EA_vss lab=vss}
C {devices/lab_pin.sym} 1490 8940 0 0 {name=l_XP2EA_a lab=p2e_n}
C {devices/lab_pin.sym} 1570 8940 2 0 {name=l_XP2EA_y lab=phi2e}
C {clkinv_4.sym} 250 9600 0 0 {name=XP2EB}
C {devices/lab_pin.sym} 250 9570 0 0 {name=l_XP2EB_vdd lab=vdd}
C {devices/lab_pin.sym} 250 9630 0 0 {name=l_XP2EB_vss lab=vss}
C {devices/lab_pin.sym} 210 9600 0 0 {name=l_XP2EB_a lab=p2e}
C {devices/lab_pin.sym} 290 9600 2 0 {name=l_XP2EB_y lab=phi2eb}
T {sampling and bottom-plate phases} 0 10330 0 0 0.35 0.35 {}
C {clkinv_4.sym} 250 10480 0 0 {name=XPSA}
C {devices/lab_pin.sym} 250 10450 0 0 {name=l_XPSA_vdd lab=vdd}
C {devices/lab_pin.sym} 250 10510 0 0 {name=l_XPSA_vss lab=vss}
C {devices/lab_pin.sym} 210 10480 0 0 {name=l_XPSA_a lab=ps_n}
C {devices/lab_pin.sym} 290 10480 2 0 {name=l_XPSA_y lab=phis}
C {inv_2.sym} 890 10480 0 0 {name=XPSB}
C {devices/lab_pin.sym} 890 10450 0 0 {name=l_XPSB_vdd lab=vdd}
C {devices/lab_pin.sym} 890 10510 0 0 {name=l_XPSB_vss lab=vss}
C {devices/lab_pin.sym} 850 10480 0 0 {name=l_XPSB_a lab=ps_n}
C {devices/lab_pin.sym} 930 10480 2 0 {name=l_XPSB_y lab=ps_pre}
C {clkinv_4.sym} 1530 10480 0 0 {name=XPSC}
C {devices/lab_pin.sym} 1530 10450 0 0 {name=l_XPSC_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 10510 0 0 {name=l_XPSC_vss lab=vss}
C {devices/lab_pin.sym} 1490 10480 0 0 {name=l_XPSC_a lab=ps_pre}
C {devices/lab_pin.sym} 1570 10480 2 0 {name=l_XPSC_y lab=phisb}
C {clkinv_4.sym} 250 11140 0 0 {name=XPMA}
C {devices/lab_pin.sym} 250 11110 0 0 {name=l_XPMA_vdd lab=vdd}
C {devices/lab_pin.sym} 250 11170 0 0 {name=l_XPMA_vss lab=vss}
C {devices/lab_pin.sym} 210 11140 0 0 {name=l_XPMA_a lab=pcm_n}
C {devices/lab_pin.sym} 290 11140 2 0 {name=l_XPMA_y lab=phicm}
C {inv_2.sym} 890 11140 0 0 {name=XPMB}
C {devices/lab_pin.sym} 890 11110 0 0 {name=l_XPMB_vdd lab=vdd}
C {devices/lab_pin.sym} 890 11170 0 0 {name=l_XPMB_vss lab=vss}
C {devices/lab_pin.sym} 850 11140 0 0 {name=l_XPMB_a lab=pcm_n}
C {devices/lab_pin.sym} 930 11140 2 0 {name=l_XPMB_y lab=pcm_pre}
C {clkinv_16.sym} 1530 11140 0 0 {name=XPMC}
C {devices/lab_pin.sym} 1530 11110 0 0 {name=l_XPMC_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 11170 0 0 {name=l_XPMC_vss lab=vss}
C {devices/lab_pin.sym} 1490 11140 0 0 {name=l_XPMC_a lab=pcm_pre}
C {devices/lab_pin.sym} 1570 11140 2 0 {name=l_XPMC_y lab=phicmb}
T {comparator clocks} 0 11870 0 0 0.35 0.35 {}
C {inv_2.sym} 250 12020 0 0 {name=XC9A}
C {devices/lab_pin.sym} 250 11990 0 0 {name=l_XC9A_vdd lab=vdd}
C {devices/lab_pin.sym} 250 12050 0 0 {name=l_XC9A_vss lab=vss}
C {devices/lab_pin.sym} 210 12020 0 0 {name=l_XC9A_a lab=p1e_n}
C {devices/lab_pin.sym} 290 12020 2 0 {name=l_XC9A_y lab=c9_pre}
C {clkinv_8.sym} 890 12020 0 0 {name=XC9B}
C {devices/lab_pin.sym} 890 11990 0 0 {name=l_XC9B_vdd lab=vdd}
C {devices/lab_pin.sym} 890 12050 0 0 {name=l_XC9B_vss lab=vss}
C {devices/lab_pin.sym} 850 12020 0 0 {name=l_XC9B_a lab=c9_pre}
C {devices/lab_pin.sym} 930 12020 2 0 {name=l_XC9B_y lab=c9}
C {inv_2.sym} 1530 12020 0 0 {name=XC17A}
C {devices/lab_pin.sym} 1530 11990 0 0 {name=l_XC17A_vdd lab=vdd}
C {devices/lab_pin.sym} 1530 12050 0 0 {name=l_XC17A_vss lab=vss}
C {devices/lab_pin.sym} 1490 12020 0 0 {name=l_XC17A_a lab=p2e_n}
C {devices/lab_pin.sym} 1570 12020 2 0 {name=l_XC17A_y lab=c17_pre}
C {clkinv_16.sym} 250 12680 0 0 {name=XC17B}
C {devices/lab_pin.sym} 250 12650 0 0 {name=l_XC17B_vdd lab=vdd}
C {devices/lab_pin.sym} 250 12710 0 0 {name=l_XC17B_vss lab=vss}
C {devices/lab_pin.sym} 210 12680 0 0 {name=l_XC17B_a lab=c17_pre}
C {devices/lab_pin.sym} 290 12680 2 0 {name=l_XC17B_y lab=c17}
