v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator, differential-difference input} 0 -200 0 0 0.5 0.5 {}
T {reset} 20 -110 0 0 0.3 0.3 {}
T {latch} 520 -110 0 0 0.3 0.3 {}
T {reset} 1000 -110 0 0 0.3 0.3 {}
T {input pairs} 40 340 0 0 0.3 0.3 {}
T {output buffers and SR latch} 1300 -110 0 0 0.3 0.3 {}
T {gate isolation} 20 880 0 0 0.3 0.3 {}
T {Each input gate sits behind 50 kOhm, so the charge that a gate draws when the tail falls stays on that
gate for the first nanoseconds of the decision. The signal and reference gates of a balanced comparator
then see the same kick, and the shared residue and tap nodes are barely disturbed.} 20 920 0 0 0.22 0.22 {}
T {MSDP, MSXP, MSXN, MSDN: small, resets in a few ns} 20 -70 0 0 0.2 0.2 {}
T {MLPP, MLPN: 0.5 um2, offset hardly reaches the input} 480 -70 0 0 0.2 0.2 {}
T {MLNP, MLNN: 1 um2,
offset reaches the input at about 0.6} 480 310 0 0 0.2 0.2 {}
T {MIP: 4 um2 for offset,
long l for a low threshold} 20 400 0 0 0.2 0.2 {}
T {MRN, MRP: 4 um2 for offset} 480 400 0 0 0.2 0.2 {}
T {MIN: 4 um2 for offset} 980 400 0 0 0.2 0.2 {}
T {RIP, RRN, RRP, RIN: 50 kOhm,
about 2 ns with the gate} 200 600 0 0 0.2 0.2 {}
T {MT: weak on purpose, less channel charge
in the inputs, so less kickback} 640 760 0 0 0.2 0.2 {}
C {devices/iopin.sym} 1180 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 580 820 1 0 {name=p2 lab=vss}
C {devices/ipin.sym} 460 720 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} 60 820 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} 1100 820 2 0 {name=p5 lab=inn}
C {devices/ipin.sym} 680 640 3 0 {name=p6 lab=refp}
C {devices/ipin.sym} 480 640 3 0 {name=p7 lab=refn}
C {devices/opin.sym} 1760 340 0 0 {name=p8 lab=outp}
C {devices/opin.sym} 1760 140 0 0 {name=p9 lab=outn}
N 60 0 1180 0 {lab=vdd}
N 60 0 60 30 {lab=vdd}
N 240 0 240 30 {lab=vdd}
N 400 0 400 30 {lab=vdd}
N 760 0 760 30 {lab=vdd}
N 920 0 920 30 {lab=vdd}
N 1100 0 1100 30 {lab=vdd}
N 240 90 400 90 {lab=xp}
N 400 90 400 230 {lab=xp}
N 760 90 920 90 {lab=xn}
N 760 90 760 230 {lab=xn}
N 440 60 440 260 {lab=xn}
N 720 60 720 260 {lab=xp}
N 440 140 760 140 {lab=xn}
N 400 180 720 180 {lab=xp}
N 400 290 400 430 {lab=dp}
N 240 380 240 430 {lab=dp}
N 60 380 240 380 {lab=dp}
N 240 380 400 380 {lab=dp}
N 60 90 60 380 {lab=dp}
N 760 290 760 430 {lab=dn}
N 920 380 920 430 {lab=dn}
N 760 380 920 380 {lab=dn}
N 920 380 1100 380 {lab=dn}
N 1100 90 1100 380 {lab=dn}
N 200 460 160 460 {lab=gip}
N 160 460 160 530 {lab=gip}
N 440 460 480 460 {lab=grn}
N 480 460 480 530 {lab=grn}
N 720 460 680 460 {lab=grp}
N 680 460 680 530 {lab=grp}
N 960 460 1000 460 {lab=gin}
N 1000 460 1000 530 {lab=gin}
N 160 590 160 820 {lab=inp}
N 60 820 160 820 {lab=inp}
N 1000 590 1000 820 {lab=inn}
N 1000 820 1100 820 {lab=inn}
N 480 590 480 640 {lab=refn}
N 680 590 680 640 {lab=refp}
N 240 490 240 660 {lab=tail}
N 400 490 400 660 {lab=tail}
N 760 490 760 660 {lab=tail}
N 920 490 920 660 {lab=tail}
N 240 660 920 660 {lab=tail}
N 580 660 580 690 {lab=tail}
N 460 720 540 720 {lab=clk}
N 580 750 580 820 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 60 0 0 {name=MSDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 60 0 0 {name=MSXP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 60 0 1 {name=MLPP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 60 0 0 {name=MLPN l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 60 0 1 {name=MSXN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 60 0 1 {name=MSDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 1 {name=MLNP l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 260 0 0 {name=MLNN l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 460 0 0 {name=MIP l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 460 0 1 {name=MRN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 460 0 0 {name=MRP l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 460 0 1 {name=MIN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 720 0 0 {name=MT l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 160 560 2 0 {name=RIP w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 480 560 2 0 {name=RRN w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 680 560 2 0 {name=RRP w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 560 2 0 {name=RIN w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 60 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 200 60 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 960 60 2 0 {name=l3 lab=clk}
C {devices/lab_pin.sym} 1140 60 2 0 {name=l4 lab=clk}
C {devices/lab_pin.sym} 60 60 2 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 240 60 2 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 400 60 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 760 60 2 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 920 60 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1100 60 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 400 260 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 760 260 2 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 240 460 2 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 400 460 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 760 460 2 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 460 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 580 720 2 0 {name=l17 lab=vss}
C {devices/lab_wire.sym} 600 180 0 0 {name=l18 lab=xp}
C {devices/lab_wire.sym} 600 140 0 0 {name=l19 lab=xn}
C {devices/lab_wire.sym} 330 380 0 0 {name=l20 lab=dp}
C {devices/lab_wire.sym} 850 380 0 0 {name=l21 lab=dn}
C {devices/lab_wire.sym} 330 660 0 0 {name=l22 lab=tail}
C {devices/lab_wire.sym} 200 460 0 0 {name=l23 lab=gip}
C {devices/lab_wire.sym} 480 460 0 0 {name=l24 lab=grn}
C {devices/lab_wire.sym} 720 460 0 0 {name=l25 lab=grp}
C {devices/lab_wire.sym} 1000 460 0 0 {name=l26 lab=gin}
N 1400 120 1500 120 {lab=setp}
N 1400 320 1500 320 {lab=setn}
N 1620 140 1760 140 {lab=outn}
N 1700 140 1700 420 {lab=outn}
N 1700 420 1480 420 {lab=outn}
N 1480 420 1480 360 {lab=outn}
N 1480 360 1500 360 {lab=outn}
N 1620 340 1760 340 {lab=outp}
N 1680 340 1680 240 {lab=outp}
N 1680 240 1480 240 {lab=outp}
N 1480 240 1480 160 {lab=outp}
N 1480 160 1500 160 {lab=outp}
C {inv_2.sym} 1360 120 0 0 {name=XBP}
C {inv_2.sym} 1360 320 0 0 {name=XBN}
C {nor2_2.sym} 1560 140 0 0 {name=XLN}
C {nor2_2.sym} 1560 340 0 0 {name=XLP}
C {devices/lab_pin.sym} 1320 120 0 0 {name=l27 lab=xp}
C {devices/lab_pin.sym} 1320 320 0 0 {name=l28 lab=xn}
C {devices/lab_wire.sym} 1450 120 0 0 {name=l29 lab=setp}
C {devices/lab_wire.sym} 1450 320 0 0 {name=l30 lab=setn}
C {devices/lab_pin.sym} 1360 90 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1360 150 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1360 290 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1360 350 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1560 90 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1560 190 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 1560 290 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1560 390 0 0 {name=l38 lab=vss}
T {CWO: 60 um to the decoder or the d2 output at 0.2 fF/um
(metal3, from the extracted ra); outn goes nowhere} 1830 455 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 470 0 0 {name=CWO value=12f m=1}
C {devices/lab_pin.sym} 1800 440 0 0 {name=l39 lab=outp}
C {devices/lab_pin.sym} 1800 500 0 0 {name=l40 lab=vss}
