v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference ladder, 32 equal rppd segments} -600 -300 0 0 0.5 0.5 {}
T {segments} 40 -180 0 0 0.3 0.3 {}
T {tap decoupling against
comparator kickback} -600 -180 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -80 1 0 {name=p1 lab=vrefp}
C {devices/ipin.sym} 0 3180 3 0 {name=p2 lab=vrefn}
C {devices/iopin.sym} -600 -80 2 0 {name=p3 lab=vss}
C {devices/opin.sym} 300 3050 0 0 {name=p4 lab=tap1}
C {devices/opin.sym} 300 2950 0 0 {name=p5 lab=tap2}
C {devices/opin.sym} 300 2850 0 0 {name=p6 lab=tap3}
C {devices/opin.sym} 300 2750 0 0 {name=p7 lab=tap4}
C {devices/opin.sym} 300 2650 0 0 {name=p8 lab=tap5}
C {devices/opin.sym} 300 2550 0 0 {name=p9 lab=tap6}
C {devices/opin.sym} 300 2450 0 0 {name=p10 lab=tap7}
C {devices/opin.sym} 300 2350 0 0 {name=p11 lab=tap8}
C {devices/opin.sym} 300 2250 0 0 {name=p12 lab=tap9}
C {devices/opin.sym} 300 2150 0 0 {name=p13 lab=tap10}
C {devices/opin.sym} 300 2050 0 0 {name=p14 lab=tap11}
C {devices/opin.sym} 300 1950 0 0 {name=p15 lab=tap12}
C {devices/opin.sym} 300 1850 0 0 {name=p16 lab=tap13}
C {devices/opin.sym} 300 1750 0 0 {name=p17 lab=tap14}
C {devices/opin.sym} 300 1650 0 0 {name=p18 lab=tap15}
C {devices/opin.sym} 300 1550 0 0 {name=p19 lab=tap16}
C {devices/opin.sym} 300 1450 0 0 {name=p20 lab=tap17}
C {devices/opin.sym} 300 1350 0 0 {name=p21 lab=tap18}
C {devices/opin.sym} 300 1250 0 0 {name=p22 lab=tap19}
C {devices/opin.sym} 300 1150 0 0 {name=p23 lab=tap20}
C {devices/opin.sym} 300 1050 0 0 {name=p24 lab=tap21}
C {devices/opin.sym} 300 950 0 0 {name=p25 lab=tap22}
C {devices/opin.sym} 300 850 0 0 {name=p26 lab=tap23}
C {devices/opin.sym} 300 750 0 0 {name=p27 lab=tap24}
C {devices/opin.sym} 300 650 0 0 {name=p28 lab=tap25}
C {devices/opin.sym} 300 550 0 0 {name=p29 lab=tap26}
C {devices/opin.sym} 300 450 0 0 {name=p30 lab=tap27}
C {devices/opin.sym} 300 350 0 0 {name=p31 lab=tap28}
C {devices/opin.sym} 300 250 0 0 {name=p32 lab=tap29}
C {devices/opin.sym} 300 150 0 0 {name=p33 lab=tap30}
C {devices/opin.sym} 300 50 0 0 {name=p34 lab=tap31}
N 0 -80 0 -30 {lab=vrefp}
N 0 3130 0 3180 {lab=vrefn}
C {sg13g2_pr/rppd.sym} 0 3100 2 0 {name=R1 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {603 Ohm, 19.3 kOhm in all keeps the references under 20 uW} 40 3090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3000 2 0 {name=R2 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal segment} 40 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2900 2 0 {name=R3 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal segment} 40 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2800 2 0 {name=R4 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal segment} 40 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2700 2 0 {name=R5 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal segment} 40 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2600 2 0 {name=R6 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal segment} 40 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2500 2 0 {name=R7 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal segment} 40 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2400 2 0 {name=R8 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal segment} 40 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2300 2 0 {name=R9 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal segment} 40 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2200 2 0 {name=R10 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal segment} 40 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2100 2 0 {name=R11 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal segment} 40 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2000 2 0 {name=R12 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal segment} 40 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1900 2 0 {name=R13 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal segment} 40 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1800 2 0 {name=R14 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal segment} 40 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1700 2 0 {name=R15 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal segment} 40 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1600 2 0 {name=R16 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal segment} 40 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1500 2 0 {name=R17 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal segment} 40 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1400 2 0 {name=R18 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal segment} 40 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1300 2 0 {name=R19 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal segment} 40 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 2 0 {name=R20 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal segment} 40 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1100 2 0 {name=R21 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal segment} 40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 2 0 {name=R22 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal segment} 40 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 900 2 0 {name=R23 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal segment} 40 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 2 0 {name=R24 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal segment} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 700 2 0 {name=R25 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal segment} 40 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 2 0 {name=R26 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal segment} 40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 2 0 {name=R27 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal segment} 40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 2 0 {name=R28 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal segment} 40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 2 0 {name=R29 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal segment} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 2 0 {name=R30 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal segment} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 2 0 {name=R31 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal segment} 40 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 2 0 {name=R32 w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal segment} 40 -10 0 0 0.2 0.2 {}
N 0 3030 0 3070 {lab=tap1}
N 0 3050 300 3050 {lab=tap1}
N -300 3050 0 3050 {lab=tap1}
C {sg13g2_pr/cap_cmim.sym} -300 3080 0 0 {name=C1 m=1 w=36.5u l=36.5u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} -300 3110 2 0 {name=l1 lab=vss}
T {2 pF, holds the kick of two comparators to a few mV} -190 3060 0 0 0.2 0.2 {}
N 0 2930 0 2970 {lab=tap2}
N 0 2950 300 2950 {lab=tap2}
N -300 2950 0 2950 {lab=tap2}
C {sg13g2_pr/cap_cmim.sym} -300 2980 0 0 {name=C2 m=1 w=36.5u l=36.5u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} -300 3010 2 0 {name=l2 lab=vss}
T {2 pF} -190 2960 0 0 0.2 0.2 {}
N 0 2830 0 2870 {lab=tap3}
N 0 2850 300 2850 {lab=tap3}
N -300 2850 0 2850 {lab=tap3}
C {sg13g2_pr/cap_cmim.sym} -300 2880 0 0 {name=C3 m=1 w=36.5u l=36.5u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} -300 2910 2 0 {name=l3 lab=vss}
T {2 pF} -190 2860 0 0 0.2 0.2 {}
N 0 2730 0 2770 {lab=tap4}
N 0 2750 300 2750 {lab=tap4}
N 0 2630 0 2670 {lab=tap5}
N 0 2650 300 2650 {lab=tap5}
N -300 2650 0 2650 {lab=tap5}
C {sg13g2_pr/cap_cmim.sym} -300 2680 0 0 {name=C5 m=1 w=36.5u l=36.5u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} -300 2710 2 0 {name=l5 lab=vss}
T {2 pF} -190 2660 0 0 0.2 0.2 {}
N 0 2530 0 2570 {lab=tap6}
N 0 2550 300 2550 {lab=tap6}
N -300 2550 0 2550 {lab=tap6}
C {sg13g2_pr/cap_cmim.sym} -300 2580 0 0 {name=C6 m=1 w=36.5u l=36.5u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} -300 2610 2 0 {name=l6 lab=vss}
T {2 pF} -190 2560 0 0 0.2 0.2 {}
N 0 2430 0 2470 {lab=tap7}
N 0 2450 300 2450 {lab=tap7}
N -300 2450 0 2450 {lab=tap7}
C {sg13g2_pr/cap_cmim.sym} -300 2480 0 0 {name=C7 m=1 w=36.5u l=36.5u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} -300 2510 2 0 {name=l7 lab=vss}
T {2 pF} -190 2460 0 0 0.2 0.2 {}
N 0 2330 0 2370 {lab=tap8}
N 0 2350 300 2350 {lab=tap8}
N 0 2230 0 2270 {lab=tap9}
N 0 2250 300 2250 {lab=tap9}
N -300 2250 0 2250 {lab=tap9}
C {sg13g2_pr/cap_cmim.sym} -300 2280 0 0 {name=C9 m=1 w=36.5u l=36.5u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} -300 2310 2 0 {name=l9 lab=vss}
T {2 pF} -190 2260 0 0 0.2 0.2 {}
N 0 2130 0 2170 {lab=tap10}
N 0 2150 300 2150 {lab=tap10}
N -300 2150 0 2150 {lab=tap10}
C {sg13g2_pr/cap_cmim.sym} -300 2180 0 0 {name=C10 m=1 w=36.5u l=36.5u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} -300 2210 2 0 {name=l10 lab=vss}
T {2 pF} -190 2160 0 0 0.2 0.2 {}
N 0 2030 0 2070 {lab=tap11}
N 0 2050 300 2050 {lab=tap11}
N -300 2050 0 2050 {lab=tap11}
C {sg13g2_pr/cap_cmim.sym} -300 2080 0 0 {name=C11 m=1 w=36.5u l=36.5u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} -300 2110 2 0 {name=l11 lab=vss}
T {2 pF} -190 2060 0 0 0.2 0.2 {}
N 0 1930 0 1970 {lab=tap12}
N 0 1950 300 1950 {lab=tap12}
N 0 1830 0 1870 {lab=tap13}
N 0 1850 300 1850 {lab=tap13}
N -300 1850 0 1850 {lab=tap13}
C {sg13g2_pr/cap_cmim.sym} -300 1880 0 0 {name=C13 m=1 w=36.5u l=36.5u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} -300 1910 2 0 {name=l13 lab=vss}
T {2 pF} -190 1860 0 0 0.2 0.2 {}
N 0 1730 0 1770 {lab=tap14}
N 0 1750 300 1750 {lab=tap14}
N -300 1750 0 1750 {lab=tap14}
C {sg13g2_pr/cap_cmim.sym} -300 1780 0 0 {name=C14 m=1 w=36.5u l=36.5u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} -300 1810 2 0 {name=l14 lab=vss}
T {2 pF} -190 1760 0 0 0.2 0.2 {}
N 0 1630 0 1670 {lab=tap15}
N 0 1650 300 1650 {lab=tap15}
N -300 1650 0 1650 {lab=tap15}
C {sg13g2_pr/cap_cmim.sym} -300 1680 0 0 {name=C15 m=1 w=36.5u l=36.5u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} -300 1710 2 0 {name=l15 lab=vss}
T {2 pF} -190 1660 0 0 0.2 0.2 {}
N 0 1530 0 1570 {lab=tap16}
N 0 1550 300 1550 {lab=tap16}
N 0 1430 0 1470 {lab=tap17}
N 0 1450 300 1450 {lab=tap17}
N -300 1450 0 1450 {lab=tap17}
C {sg13g2_pr/cap_cmim.sym} -300 1480 0 0 {name=C17 m=1 w=36.5u l=36.5u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} -300 1510 2 0 {name=l17 lab=vss}
T {2 pF} -190 1460 0 0 0.2 0.2 {}
N 0 1330 0 1370 {lab=tap18}
N 0 1350 300 1350 {lab=tap18}
N -300 1350 0 1350 {lab=tap18}
C {sg13g2_pr/cap_cmim.sym} -300 1380 0 0 {name=C18 m=1 w=36.5u l=36.5u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} -300 1410 2 0 {name=l18 lab=vss}
T {2 pF} -190 1360 0 0 0.2 0.2 {}
N 0 1230 0 1270 {lab=tap19}
N 0 1250 300 1250 {lab=tap19}
N -300 1250 0 1250 {lab=tap19}
C {sg13g2_pr/cap_cmim.sym} -300 1280 0 0 {name=C19 m=1 w=36.5u l=36.5u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} -300 1310 2 0 {name=l19 lab=vss}
T {2 pF} -190 1260 0 0 0.2 0.2 {}
N 0 1130 0 1170 {lab=tap20}
N 0 1150 300 1150 {lab=tap20}
N 0 1030 0 1070 {lab=tap21}
N 0 1050 300 1050 {lab=tap21}
N -300 1050 0 1050 {lab=tap21}
C {sg13g2_pr/cap_cmim.sym} -300 1080 0 0 {name=C21 m=1 w=36.5u l=36.5u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} -300 1110 2 0 {name=l21 lab=vss}
T {2 pF} -190 1060 0 0 0.2 0.2 {}
N 0 930 0 970 {lab=tap22}
N 0 950 300 950 {lab=tap22}
N -300 950 0 950 {lab=tap22}
C {sg13g2_pr/cap_cmim.sym} -300 980 0 0 {name=C22 m=1 w=36.5u l=36.5u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} -300 1010 2 0 {name=l22 lab=vss}
T {2 pF} -190 960 0 0 0.2 0.2 {}
N 0 830 0 870 {lab=tap23}
N 0 850 300 850 {lab=tap23}
N -300 850 0 850 {lab=tap23}
C {sg13g2_pr/cap_cmim.sym} -300 880 0 0 {name=C23 m=1 w=36.5u l=36.5u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} -300 910 2 0 {name=l23 lab=vss}
T {2 pF} -190 860 0 0 0.2 0.2 {}
N 0 730 0 770 {lab=tap24}
N 0 750 300 750 {lab=tap24}
N 0 630 0 670 {lab=tap25}
N 0 650 300 650 {lab=tap25}
N -300 650 0 650 {lab=tap25}
C {sg13g2_pr/cap_cmim.sym} -300 680 0 0 {name=C25 m=1 w=36.5u l=36.5u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} -300 710 2 0 {name=l25 lab=vss}
T {2 pF} -190 660 0 0 0.2 0.2 {}
N 0 530 0 570 {lab=tap26}
N 0 550 300 550 {lab=tap26}
N -300 550 0 550 {lab=tap26}
C {sg13g2_pr/cap_cmim.sym} -300 580 0 0 {name=C26 m=1 w=36.5u l=36.5u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} -300 610 2 0 {name=l26 lab=vss}
T {2 pF} -190 560 0 0 0.2 0.2 {}
N 0 430 0 470 {lab=tap27}
N 0 450 300 450 {lab=tap27}
N -300 450 0 450 {lab=tap27}
C {sg13g2_pr/cap_cmim.sym} -300 480 0 0 {name=C27 m=1 w=36.5u l=36.5u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} -300 510 2 0 {name=l27 lab=vss}
T {2 pF} -190 460 0 0 0.2 0.2 {}
N 0 330 0 370 {lab=tap28}
N 0 350 300 350 {lab=tap28}
N 0 230 0 270 {lab=tap29}
N 0 250 300 250 {lab=tap29}
N -300 250 0 250 {lab=tap29}
C {sg13g2_pr/cap_cmim.sym} -300 280 0 0 {name=C29 m=1 w=36.5u l=36.5u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} -300 310 2 0 {name=l29 lab=vss}
T {2 pF} -190 260 0 0 0.2 0.2 {}
N 0 130 0 170 {lab=tap30}
N 0 150 300 150 {lab=tap30}
N -300 150 0 150 {lab=tap30}
C {sg13g2_pr/cap_cmim.sym} -300 180 0 0 {name=C30 m=1 w=36.5u l=36.5u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} -300 210 2 0 {name=l30 lab=vss}
T {2 pF} -190 160 0 0 0.2 0.2 {}
N 0 30 0 70 {lab=tap31}
N 0 50 300 50 {lab=tap31}
N -300 50 0 50 {lab=tap31}
C {sg13g2_pr/cap_cmim.sym} -300 80 0 0 {name=C31 m=1 w=36.5u l=36.5u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} -300 110 2 0 {name=l31 lab=vss}
T {2 pF} -190 60 0 0 0.2 0.2 {}
