v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two-phase non-overlapping clock generator} 0 -300 0 0 0.5 0.5 {}
T {clock input buffer} 40 -160 0 0 0.3 0.3 {}
T {delay chain} 300 -160 0 0 0.3 0.3 {}
T {Every tap is taken from the one before it, so the edge order and the gaps hold at every corner.
The first tap is two gate delays alone, about 0.5 ns after clk.} 300 -120 0 0 0.2 0.2 {}
T {R2: 15 kOhm, tap 2 ns after clk} 600 110 0 0 0.2 0.2 {}
T {C2: 100 fF, sets the delay with the resistor} 600 135 0 0 0.2 0.2 {}
T {R3: 35 kOhm, tap 5 ns after clk} 1060 110 0 0 0.2 0.2 {}
T {C3: 100 fF, sets the delay with the resistor} 1060 135 0 0 0.2 0.2 {}
T {R4: 32 kOhm, tap 8.5 ns after clk} 1520 110 0 0 0.2 0.2 {}
T {C4: 100 fF, sets the delay with the resistor} 1520 135 0 0 0.2 0.2 {}
T {phase decoding} 2100 160 0 0 0.3 0.3 {}
T {phase drivers} 2700 60 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -200 2 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -240 2 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 0 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} 2280 560 0 0 {name=p4 lab=cal}
C {devices/opin.sym} 3100 200 0 0 {name=p5 lab=phi1}
C {devices/opin.sym} 3100 300 0 0 {name=p6 lab=phi1b}
C {devices/opin.sym} 3100 400 0 0 {name=p7 lab=phi1e}
C {devices/opin.sym} 3100 500 0 0 {name=p8 lab=phi1eb}
C {devices/opin.sym} 3100 700 0 0 {name=p9 lab=phi2}
C {devices/opin.sym} 3100 800 0 0 {name=p10 lab=phi2b}
C {devices/opin.sym} 3100 900 0 0 {name=p11 lab=phi2e}
C {devices/opin.sym} 3100 1100 0 0 {name=p12 lab=phi2eb}
C {devices/opin.sym} 3100 1200 0 0 {name=p13 lab=phis}
C {devices/opin.sym} 3100 1300 0 0 {name=p14 lab=phisb}
C {devices/opin.sym} 3100 1400 0 0 {name=p15 lab=phicm}
C {devices/opin.sym} 3100 1500 0 0 {name=p16 lab=phicmb}
C {devices/opin.sym} 3100 600 0 0 {name=p17 lab=c9}
C {devices/opin.sym} 3100 1000 0 0 {name=p18 lab=c17}
N 0 0 60 0 {lab=clk}
N 140 0 180 0 {lab=clkn}
N 260 0 300 0 {lab=tap0}
N 380 0 420 0 {lab=ra1}
N 500 0 540 0 {lab=tap1}
N 620 0 670 0 {lab=ra2}
N 730 0 880 0 {lab=rc2}
N 960 0 1000 0 {lab=tap2}
N 1080 0 1130 0 {lab=ra3}
N 1190 0 1340 0 {lab=rc3}
N 1420 0 1460 0 {lab=tap3}
N 1540 0 1590 0 {lab=ra4}
N 1650 0 1800 0 {lab=rc4}
N 1880 0 1900 0 {lab=tap4}
C {inv_2.sym} 100 0 0 0 {name=XIN1}
C {inv_2.sym} 220 0 0 0 {name=XIN2}
C {inv_2.sym} 340 0 0 0 {name=XA1}
C {inv_2.sym} 460 0 0 0 {name=XB1}
C {inv_2.sym} 580 0 0 0 {name=XA2}
C {sg13g2_pr/rppd.sym} 700 0 3 0 {name=R2 w=0.5u l=28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 800 30 0 0 {name=C2 m=1 w=8.1u l=8.1u model=cap_cmim spiceprefix=X}
C {inv_2.sym} 920 0 0 0 {name=XB2}
C {inv_2.sym} 1040 0 0 0 {name=XA3}
C {sg13g2_pr/rppd.sym} 1160 0 3 0 {name=R3 w=0.5u l=68u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1260 30 0 0 {name=C3 m=1 w=8.1u l=8.1u model=cap_cmim spiceprefix=X}
C {inv_2.sym} 1380 0 0 0 {name=XB3}
C {inv_2.sym} 1500 0 0 0 {name=XA4}
C {sg13g2_pr/rppd.sym} 1620 0 3 0 {name=R4 w=0.5u l=61u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1720 30 0 0 {name=C4 m=1 w=8.1u l=8.1u model=cap_cmim spiceprefix=X}
C {inv_2.sym} 1840 0 0 0 {name=XB4}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 100 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 340 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 460 30 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 580 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 30 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 800 60 2 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1260 60 2 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1380 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1380 30 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1720 60 2 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l23 lab=vss}
C {devices/lab_wire.sym} 160 0 0 0 {name=l24 lab=clkn}
C {devices/lab_wire.sym} 280 0 0 0 {name=l25 lab=tap0}
C {devices/lab_wire.sym} 400 0 0 0 {name=l26 lab=ra1}
C {devices/lab_wire.sym} 510 0 0 0 {name=l27 lab=tap1}
C {devices/lab_wire.sym} 645 0 0 0 {name=l28 lab=ra2}
C {devices/lab_wire.sym} 840 0 0 0 {name=l29 lab=rc2}
C {devices/lab_wire.sym} 990 0 0 0 {name=l30 lab=tap2}
C {devices/lab_wire.sym} 1100 0 0 0 {name=l31 lab=ra3}
C {devices/lab_wire.sym} 1300 0 0 0 {name=l32 lab=rc3}
C {devices/lab_wire.sym} 1450 0 0 0 {name=l33 lab=tap3}
C {devices/lab_wire.sym} 1560 0 0 0 {name=l34 lab=ra4}
C {devices/lab_wire.sym} 1760 0 0 0 {name=l35 lab=rc4}
C {devices/lab_wire.sym} 1890 0 0 0 {name=l36 lab=tap4}
N 520 0 520 640 {lab=tap1}
N 980 0 980 760 {lab=tap2}
N 1440 0 1440 440 {lab=tap3}
N 1900 0 1900 800 {lab=tap4}
N 1440 280 2140 280 {lab=tap3}
N 520 320 2140 320 {lab=tap1}
N 1440 440 2140 440 {lab=tap3}
N 980 480 2140 480 {lab=tap2}
N 520 640 2140 640 {lab=tap1}
N 1900 680 2140 680 {lab=tap4}
N 980 760 2140 760 {lab=tap2}
N 1900 800 2140 800 {lab=tap4}
C {nand2_2.sym} 2200 300 0 0 {name=XG1E}
C {nand2_2.sym} 2200 460 0 0 {name=XG1}
C {nor2_2.sym} 2200 660 0 0 {name=XG2E}
C {nor2_2.sym} 2200 780 0 0 {name=XG2}
C {devices/lab_pin.sym} 2200 250 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 2200 350 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 2200 410 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 2200 510 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 2200 610 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 2200 710 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 2200 730 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 2200 830 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 2260 300 2 0 {name=l45 lab=p1e_n}
N 2260 460 2320 460 {lab=p1_n}
C {devices/lab_wire.sym} 2290 460 0 0 {name=l46 lab=p1_n}
C {inv_2.sym} 2360 460 0 0 {name=XGP}
C {devices/lab_pin.sym} 2360 430 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 2360 490 0 0 {name=l48 lab=vss}
N 2400 460 2460 460 {lab=p1}
C {devices/lab_wire.sym} 2430 460 0 0 {name=l49 lab=p1}
N 2280 560 2320 560 {lab=cal}
C {inv_2.sym} 2360 560 0 0 {name=XGC}
C {devices/lab_pin.sym} 2360 530 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 2360 590 0 0 {name=l51 lab=vss}
N 2400 560 2430 560 {lab=cal_n}
N 2430 500 2430 560 {lab=cal_n}
N 2430 500 2460 500 {lab=cal_n}
C {devices/lab_wire.sym} 2430 530 0 0 {name=l52 lab=cal_n}
C {nand2_2.sym} 2520 480 0 0 {name=XGS}
C {devices/lab_pin.sym} 2520 430 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2520 530 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 2580 480 2 0 {name=l55 lab=ps_n}
N 2260 660 2320 660 {lab=p2e}
C {devices/lab_wire.sym} 2290 660 0 0 {name=l56 lab=p2e}
C {inv_2.sym} 2360 660 0 0 {name=XG2EN}
C {devices/lab_pin.sym} 2360 630 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 2360 690 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 2400 660 2 0 {name=l59 lab=p2e_n}
N 2260 780 2460 780 {lab=p2}
N 2300 780 2300 880 {lab=p2}
N 2300 880 2320 880 {lab=p2}
C {devices/lab_wire.sym} 2380 780 0 0 {name=l60 lab=p2}
C {nor2_2.sym} 2520 800 0 0 {name=XGM}
C {devices/lab_pin.sym} 2520 750 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 2520 850 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 2460 820 0 0 {name=l63 lab=cal}
C {devices/lab_pin.sym} 2580 800 2 0 {name=l64 lab=pcm_n}
C {inv_2.sym} 2360 880 0 0 {name=XG2N}
C {devices/lab_pin.sym} 2360 850 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2360 910 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 2400 880 2 0 {name=l67 lab=p2_n}
C {devices/lab_pin.sym} 2720 200 0 0 {name=l68 lab=p1_n}
N 2720 200 2720 300 {lab=p1_n}
N 2720 200 2960 200 {lab=p1_n}
C {clkinv_8.sym} 3000 200 0 0 {name=XP1A}
N 3040 200 3100 200 {lab=phi1}
N 2720 300 2760 300 {lab=p1_n}
C {inv_2.sym} 2800 300 0 0 {name=XP1B}
N 2840 300 2960 300 {lab=p1_pre}
C {devices/lab_wire.sym} 2900 300 0 0 {name=l69 lab=p1_pre}
C {clkinv_8.sym} 3000 300 0 0 {name=XP1C}
N 3040 300 3100 300 {lab=phi1b}
C {devices/lab_pin.sym} 2720 400 0 0 {name=l70 lab=p1e_n}
N 2720 400 2720 600 {lab=p1e_n}
N 2720 400 2960 400 {lab=p1e_n}
C {clkinv_4.sym} 3000 400 0 0 {name=XP1EA}
N 3040 400 3100 400 {lab=phi1e}
N 2720 500 2760 500 {lab=p1e_n}
C {inv_2.sym} 2800 500 0 0 {name=XP1EB}
N 2840 500 2960 500 {lab=p1e_pre}
C {devices/lab_wire.sym} 2900 500 0 0 {name=l71 lab=p1e_pre}
C {clkinv_4.sym} 3000 500 0 0 {name=XP1EC}
N 3040 500 3100 500 {lab=phi1eb}
N 2720 600 2760 600 {lab=p1e_n}
C {inv_2.sym} 2800 600 0 0 {name=XC9A}
N 2840 600 2960 600 {lab=c9_pre}
C {devices/lab_wire.sym} 2900 600 0 0 {name=l72 lab=c9_pre}
C {clkinv_8.sym} 3000 600 0 0 {name=XC9B}
N 3040 600 3100 600 {lab=c9}
C {devices/lab_pin.sym} 2720 700 0 0 {name=l73 lab=p2_n}
N 2720 700 2960 700 {lab=p2_n}
C {clkinv_8.sym} 3000 700 0 0 {name=XP2A}
N 3040 700 3100 700 {lab=phi2}
C {devices/lab_pin.sym} 2720 800 0 0 {name=l74 lab=p2}
N 2720 800 2960 800 {lab=p2}
C {clkinv_8.sym} 3000 800 0 0 {name=XP2B}
N 3040 800 3100 800 {lab=phi2b}
C {devices/lab_pin.sym} 2720 900 0 0 {name=l75 lab=p2e_n}
N 2720 900 2720 1000 {lab=p2e_n}
N 2720 900 2960 900 {lab=p2e_n}
C {clkinv_4.sym} 3000 900 0 0 {name=XP2EA}
N 3040 900 3100 900 {lab=phi2e}
N 2720 1000 2760 1000 {lab=p2e_n}
C {inv_2.sym} 2800 1000 0 0 {name=XC17A}
N 2840 1000 2960 1000 {lab=c17_pre}
C {devices/lab_wire.sym} 2900 1000 0 0 {name=l76 lab=c17_pre}
C {clkinv_16.sym} 3000 1000 0 0 {name=XC17B}
N 3040 1000 3100 1000 {lab=c17}
C {devices/lab_pin.sym} 2720 1100 0 0 {name=l77 lab=p2e}
N 2720 1100 2960 1100 {lab=p2e}
C {clkinv_4.sym} 3000 1100 0 0 {name=XP2EB}
N 3040 1100 3100 1100 {lab=phi2eb}
C {devices/lab_pin.sym} 2720 1200 0 0 {name=l78 lab=ps_n}
N 2720 1200 2720 1300 {lab=ps_n}
N 2720 1200 2960 1200 {lab=ps_n}
C {clkinv_4.sym} 3000 1200 0 0 {name=XPSA}
N 3040 1200 3100 1200 {lab=phis}
N 2720 1300 2760 1300 {lab=ps_n}
C {inv_2.sym} 2800 1300 0 0 {name=XPSB}
N 2840 1300 2960 1300 {lab=ps_pre}
C {devices/lab_wire.sym} 2900 1300 0 0 {name=l79 lab=ps_pre}
C {clkinv_4.sym} 3000 1300 0 0 {name=XPSC}
N 3040 1300 3100 1300 {lab=phisb}
C {devices/lab_pin.sym} 2720 1400 0 0 {name=l80 lab=pcm_n}
N 2720 1400 2720 1500 {lab=pcm_n}
N 2720 1400 2960 1400 {lab=pcm_n}
C {clkinv_4.sym} 3000 1400 0 0 {name=XPMA}
N 3040 1400 3100 1400 {lab=phicm}
N 2720 1500 2760 1500 {lab=pcm_n}
C {inv_2.sym} 2800 1500 0 0 {name=XPMB}
N 2840 1500 2960 1500 {lab=pcm_pre}
C {devices/lab_wire.sym} 2900 1500 0 0 {name=l81 lab=pcm_pre}
C {clkinv_16.sym} 3000 1500 0 0 {name=XPMC}
N 3040 1500 3100 1500 {lab=phicmb}
C {devices/lab_pin.sym} 3000 170 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 3000 230 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2800 270 0 0 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 2800 330 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 3000 270 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 3000 330 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 3000 370 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 3000 430 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 2800 470 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 2800 530 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 3000 470 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 3000 530 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 2800 570 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 2800 630 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 3000 570 0 0 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 3000 630 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 3000 670 0 0 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 3000 730 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 3000 770 0 0 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 3000 830 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 3000 870 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 3000 930 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2800 970 0 0 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 2800 1030 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 3000 970 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 3000 1030 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 3000 1070 0 0 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 3000 1130 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 3000 1170 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 3000 1230 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2800 1270 0 0 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 2800 1330 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 3000 1270 0 0 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 3000 1330 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 3000 1370 0 0 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 3000 1430 0 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 2800 1470 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 2800 1530 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 3000 1470 0 0 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 3000 1530 0 0 {name=l121 lab=vss}
T {phase line wiring, 0.2 fF/um (metal3 in a channel, from the extracted ra)} 3260 100 0 0 0.3 0.3 {}
T {phi2e and phi2eb reach no block of the stage, so they get no wire.} 3260 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 230 0 0 {name=CWP1 value=60f m=1}
C {devices/lab_pin.sym} 3300 200 0 0 {name=lw1 lab=phi1}
C {devices/lab_pin.sym} 3300 260 0 0 {name=lw2 lab=vss}
T {CWP1: 300 um to the decoder and ra} 3340 220 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 330 0 0 {name=CWP1B value=60f m=1}
C {devices/lab_pin.sym} 3300 300 0 0 {name=lw3 lab=phi1b}
C {devices/lab_pin.sym} 3300 360 0 0 {name=lw4 lab=vss}
T {CWP1B: 300 um to the decoder and ra} 3340 320 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 430 0 0 {name=CWP1E value=16f m=1}
C {devices/lab_pin.sym} 3300 400 0 0 {name=lw5 lab=phi1e}
C {devices/lab_pin.sym} 3300 460 0 0 {name=lw6 lab=vss}
T {CWP1E: 80 um to the ra} 3340 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 530 0 0 {name=CWP1EB value=16f m=1}
C {devices/lab_pin.sym} 3300 500 0 0 {name=lw7 lab=phi1eb}
C {devices/lab_pin.sym} 3300 560 0 0 {name=lw8 lab=vss}
T {CWP1EB: 80 um to the ra} 3340 520 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 630 0 0 {name=CWC9 value=56f m=1}
C {devices/lab_pin.sym} 3300 600 0 0 {name=lw9 lab=c9}
C {devices/lab_pin.sym} 3300 660 0 0 {name=lw10 lab=vss}
T {CWC9: 280 um to the 8 flash9 comparators} 3340 620 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 730 0 0 {name=CWP2 value=60f m=1}
C {devices/lab_pin.sym} 3300 700 0 0 {name=lw11 lab=phi2}
C {devices/lab_pin.sym} 3300 760 0 0 {name=lw12 lab=vss}
T {CWP2: 300 um to the decoder and ra} 3340 720 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 830 0 0 {name=CWP2B value=60f m=1}
C {devices/lab_pin.sym} 3300 800 0 0 {name=lw13 lab=phi2b}
C {devices/lab_pin.sym} 3300 860 0 0 {name=lw14 lab=vss}
T {CWP2B: 300 um to the decoder and ra} 3340 820 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 1030 0 0 {name=CWC17 value=110f m=1}
C {devices/lab_pin.sym} 3300 1000 0 0 {name=lw15 lab=c17}
C {devices/lab_pin.sym} 3300 1060 0 0 {name=lw16 lab=vss}
T {CWC17: 550 um to the 16 flash17 comparators} 3340 1020 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 1230 0 0 {name=CWS value=36f m=1}
C {devices/lab_pin.sym} 3300 1200 0 0 {name=lw17 lab=phis}
C {devices/lab_pin.sym} 3300 1260 0 0 {name=lw18 lab=vss}
T {CWS: 180 um to the both bootstrap switches} 3340 1220 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 1330 0 0 {name=CWSB value=36f m=1}
C {devices/lab_pin.sym} 3300 1300 0 0 {name=lw19 lab=phisb}
C {devices/lab_pin.sym} 3300 1360 0 0 {name=lw20 lab=vss}
T {CWSB: 180 um to the both bootstrap switches} 3340 1320 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 1430 0 0 {name=CWCM value=30f m=1}
C {devices/lab_pin.sym} 3300 1400 0 0 {name=lw21 lab=phicm}
C {devices/lab_pin.sym} 3300 1460 0 0 {name=lw22 lab=vss}
T {CWCM: 150 um to the vcm switches under both Cs} 3340 1420 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 1530 0 0 {name=CWCMB value=30f m=1}
C {devices/lab_pin.sym} 3300 1500 0 0 {name=lw23 lab=phicmb}
C {devices/lab_pin.sym} 3300 1560 0 0 {name=lw24 lab=vss}
T {CWCMB: 150 um to the vcm switches under both Cs} 3340 1520 0 0 0.2 0.2 {}
