v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ra: residue amplifier: OTA, common-mode feedback, bias, feedback capacitors and resets} 0 -260 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=sump}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=sumn}
C {devices/opin.sym} -300 150 0 0 {name=p6 lab=otap}
C {devices/opin.sym} -300 180 0 0 {name=p7 lab=otan}
C {devices/iopin.sym} -300 210 0 0 {name=p8 lab=resp}
C {devices/iopin.sym} -300 240 0 0 {name=p9 lab=resn}
C {devices/ipin.sym} -300 270 0 0 {name=p10 lab=phi1}
C {devices/ipin.sym} -300 300 0 0 {name=p11 lab=phi1b}
C {devices/ipin.sym} -300 330 0 0 {name=p12 lab=phi1e}
C {devices/ipin.sym} -300 360 0 0 {name=p13 lab=phi1eb}
C {devices/ipin.sym} -300 390 0 0 {name=p14 lab=phi2}
C {devices/ipin.sym} -300 420 0 0 {name=p15 lab=phi2b}
T {amplifier} 0 -10 0 0 0.35 0.35 {}
C {bias.sym} 250 170 0 0 {name=Xbias}
C {devices/lab_pin.sym} 90 130 0 1 {name=l_Xbias_vdd lab=vdd}
C {devices/lab_pin.sym} 90 150 0 1 {name=l_Xbias_vss lab=vss}
C {devices/lab_pin.sym} 410 130 0 0 {name=l_Xbias_vbp lab=vbp}
C {devices/lab_pin.sym} 410 150 0 0 {name=l_Xbias_vbn lab=vbn}
C {devices/lab_pin.sym} 410 170 0 0 {name=l_Xbias_vbnc lab=vbnc}
C {devices/lab_pin.sym} 410 190 0 0 {name=l_Xbias_vpc lab=vpc}
C {devices/lab_pin.sym} 410 210 0 0 {name=l_Xbias_vicm lab=vicm}
C {ota.sym} 890 220 0 0 {name=Xota}
C {devices/lab_pin.sym} 730 130 0 1 {name=l_Xota_vdd lab=vdd}
C {devices/lab_pin.sym} 730 150 0 1 {name=l_Xota_vss lab=vss}
C {devices/lab_pin.sym} 730 170 0 1 {name=l_Xota_inp lab=sumn}
C {devices/lab_pin.sym} 730 190 0 1 {name=l_Xota_inn lab=sump}
C {devices/lab_pin.sym} 1050 130 0 0 {name=l_Xota_outp lab=otap}
C {devices/lab_pin.sym} 1050 150 0 0 {name=l_Xota_outn lab=otan}
C {devices/lab_pin.sym} 730 210 0 1 {name=l_Xota_vbp lab=vbp}
C {devices/lab_pin.sym} 730 230 0 1 {name=l_Xota_vbn lab=vbn}
C {devices/lab_pin.sym} 730 250 0 1 {name=l_Xota_vbnc lab=vbnc}
C {devices/lab_pin.sym} 730 270 0 1 {name=l_Xota_vpc lab=vpc}
C {devices/lab_pin.sym} 730 290 0 1 {name=l_Xota_cmn lab=cmn}
C {devices/lab_pin.sym} 730 310 0 1 {name=l_Xota_phi1 lab=phi1}
C {cmfb.sym} 1530 260 0 0 {name=Xcmfb}
C {devices/lab_pin.sym} 1370 120 0 1 {name=l_Xcmfb_vdd lab=vdd}
C {devices/lab_pin.sym} 1370 140 0 1 {name=l_Xcmfb_vss lab=vss}
C {devices/lab_pin.sym} 1370 160 0 1 {name=l_Xcmfb_vcm lab=vcm}
C {devices/lab_pin.sym} 1370 180 0 1 {name=l_Xcmfb_vbp lab=vbp}
C {devices/lab_pin.sym} 1370 200 0 1 {name=l_Xcmfb_outp lab=resp}
C {devices/lab_pin.sym} 1370 220 0 1 {name=l_Xcmfb_outn lab=resn}
C {devices/lab_pin.sym} 1370 240 0 1 {name=l_Xcmfb_cmc lab=cmc}
C {devices/lab_pin.sym} 1370 260 0 1 {name=l_Xcmfb_rp1 lab=rp1}
C {devices/lab_pin.sym} 1370 280 0 1 {name=l_Xcmfb_rp2 lab=rp2}
C {devices/lab_pin.sym} 1370 300 0 1 {name=l_Xcmfb_rn1 lab=rn1}
C {devices/lab_pin.sym} 1370 320 0 1 {name=l_Xcmfb_rn2 lab=rn2}
C {devices/lab_pin.sym} 1690 120 0 0 {name=l_Xcmfb_cmn lab=cmn}
C {devices/lab_pin.sym} 1690 140 0 0 {name=l_Xcmfb_vicm lab=vicm}
C {devices/lab_pin.sym} 1370 340 0 1 {name=l_Xcmfb_phi1 lab=phi1}
C {devices/lab_pin.sym} 1370 360 0 1 {name=l_Xcmfb_phi1b lab=phi1b}
C {devices/lab_pin.sym} 1370 380 0 1 {name=l_Xcmfb_phi2 lab=phi2}
C {devices/lab_pin.sym} 1370 400 0 1 {name=l_Xcmfb_phi2b lab=phi2b}
C {devices/lab_pin.sym} 1370 420 0 1 {name=l_Xcmfb_phi1e lab=phi1e}
C {devices/lab_pin.sym} 1370 440 0 1 {name=l_Xcmfb_phi1eb lab=phi1eb}
T {feedback capacitors} 0 870 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 80 980 0 0 {name=Cfp m=1 w=22.3u l=22.3u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 80 950 0 0 {name=l_XCfp_c0 lab=resp}
C {devices/lab_pin.sym} 80 1010 0 0 {name=l_XCfp_c1 lab=sump}
T {0.75 pF, gain 4 with Cs = Cdac = 3 pF} 40 1025 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 400 980 0 0 {name=Cfn m=1 w=22.3u l=22.3u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 400 950 0 0 {name=l_XCfn_c0 lab=resn}
C {devices/lab_pin.sym} 400 1010 0 0 {name=l_XCfn_c1 lab=sumn}
T {as XCfp} 360 1025 0 0 0.18 0.18 {}
T {common-mode sense and refresh capacitors} 0 1310 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 80 1420 0 0 {name=Csp m=1 w=8u l=8u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 80 1390 0 0 {name=l_XCsp_c0 lab=resp}
C {devices/lab_pin.sym} 80 1450 0 0 {name=l_XCsp_c1 lab=cmc}
T {97 fF} 40 1465 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 400 1420 0 0 {name=Csn m=1 w=8u l=8u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 400 1390 0 0 {name=l_XCsn_c0 lab=resn}
C {devices/lab_pin.sym} 400 1450 0 0 {name=l_XCsn_c1 lab=cmc}
T {as XCsp} 360 1465 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 720 1420 0 0 {name=Crp m=1 w=14u l=14u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 720 1390 0 0 {name=l_XCrp_c0 lab=rp1}
C {devices/lab_pin.sym} 720 1450 0 0 {name=l_XCrp_c1 lab=rp2}
T {300 fF, three times the sense capacitor, so an error falls to a quarter each cycle} 680 1465 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1420 0 0 {name=Crn m=1 w=14u l=14u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1040 1390 0 0 {name=l_XCrn_c0 lab=rn1}
C {devices/lab_pin.sym} 1040 1450 0 0 {name=l_XCrn_c1 lab=rn2}
T {as XCrp} 1000 1465 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1360 1420 0 0 {name=Ccm m=1 w=44u l=44u model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1360 1390 0 0 {name=l_XCcm_c0 lab=cmc}
C {devices/lab_pin.sym} 1360 1450 0 0 {name=l_XCcm_c1 lab=vss}
T {2.9 pF, divides the sensed level, so the pair's high gain still leaves the common-mode loop near 80 degrees} 1320 1465 0 0 0.18 0.18 {}
T {summing-node reset} 0 1750 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1860 0 0 {name=MRP ng=1 m=1 w=4u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 1830 0 0 {name=l_XMRP_d lab=sump}
C {devices/lab_pin.sym} 60 1860 0 1 {name=l_XMRP_g lab=phi1e}
C {devices/lab_pin.sym} 100 1890 0 0 {name=l_XMRP_s lab=vicm}
C {devices/lab_pin.sym} 100 1860 0 0 {name=l_XMRP_b lab=vss}
T {about 0.5 kOhm, 3.5 ns on the summing node} 40 1905 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1860 0 0 {name=MRN ng=1 m=1 w=4u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l_XMRN_d lab=sumn}
C {devices/lab_pin.sym} 380 1860 0 1 {name=l_XMRN_g lab=phi1e}
C {devices/lab_pin.sym} 420 1890 0 0 {name=l_XMRN_s lab=vicm}
C {devices/lab_pin.sym} 420 1860 0 0 {name=l_XMRN_b lab=vss}
T {as XMRP} 360 1905 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1860 0 0 {name=MRD ng=4 m=1 w=24u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1830 0 0 {name=l_XMRD_d lab=sump}
C {devices/lab_pin.sym} 700 1860 0 1 {name=l_XMRD_g lab=phi1e}
C {devices/lab_pin.sym} 740 1890 0 0 {name=l_XMRD_s lab=sumn}
C {devices/lab_pin.sym} 740 1860 0 0 {name=l_XMRD_b lab=vss}
T {carries the differential tracking current of Cs: its resistance times Cs/2 is a sampling delay, 0.3 ns at slow} 680 1905 0 0 0.18 0.18 {}
T {output equalizer, clears Cf} 0 2190 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 2300 0 0 {name=MEN ng=1 m=1 w=4u l=0.13u model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 2270 0 0 {name=l_XMEN_d lab=resp}
C {devices/lab_pin.sym} 60 2300 0 1 {name=l_XMEN_g lab=phi1}
C {devices/lab_pin.sym} 100 2330 0 0 {name=l_XMEN_s lab=resn}
C {devices/lab_pin.sym} 100 2300 0 0 {name=l_XMEN_b lab=vss}
T {wide: at mid-rail both devices are weak at slow_cold, and a residue left here carries into the next cycle} 40 2345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2300 0 0 {name=MEP ng=1 m=1 w=8u l=0.13u model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2330 0 0 {name=l_XMEP_d lab=resp}
C {devices/lab_pin.sym} 380 2300 0 1 {name=l_XMEP_g lab=phi1b}
C {devices/lab_pin.sym} 420 2270 0 0 {name=l_XMEP_s lab=resn}
C {devices/lab_pin.sym} 420 2300 0 0 {name=l_XMEP_b lab=vdd}
T {twice XMEN} 360 2345 0 0 0.18 0.18 {}
