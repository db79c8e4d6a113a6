* residue amplifier: OTA, common-mode feedback, bias, feedback capacitors and resets
.subckt ra vdd vss vcm sump sumn otap otan resp resn phi1 phi1b phi1e phi1eb phi2 phi2b
*.pininfo vdd:B vss:B vcm:I sump:B sumn:B otap:O otan:O resp:B resn:B phi1:I phi1b:I phi1e:I phi1eb:I phi2:I phi2b:I
* amplifier
Xbias vdd vss vbp vbn vbnc vpc vicm bias
Xota vdd vss sumn sump otap otan vbp vbn vbnc vpc cmn phi1 ota
Xcmfb vdd vss vcm vbp resp resn cmc rp1 rp2 rn1 rn2 cmn phi1 phi1b phi2 phi2b cmfb
* feedback capacitors
XCfp resp sump cap_cmim w=22.3u l=22.3u m=1 ; 0.75 pF, gain 4 with Cs = Cdac = 3 pF
XCfn resn sumn cap_cmim w=22.3u l=22.3u m=1 ; as XCfp
* common-mode sense and refresh capacitors
XCsp resp cmc cap_cmim w=8u l=8u m=1 ; 97 fF
XCsn resn cmc cap_cmim w=8u l=8u m=1 ; as XCsp
XCrp rp1 rp2 cap_cmim w=8u l=8u m=1 ; equal to the sense capacitor, so an error halves each cycle
XCrn rn1 rn2 cap_cmim w=8u l=8u m=1 ; as XCrp
XCcm cmc vss cap_cmim w=32u l=32u m=1 ; divides the sensed level, slowing the common-mode loop
* summing-node reset
XMRP sump phi1e vicm vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 ; about 0.5 kOhm, 3.5 ns on the summing node
XMRN sumn phi1e vicm vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 ; as XMRP
XMRD sump phi1e sumn vss sg13_lv_nmos w=24u l=0.13u ng=4 m=1 ; carries the differential tracking current of Cs: its resistance times Cs/2 is a sampling delay, 0.3 ns at slow
* output equalizer, clears Cf
XMEN resp phi1 resn vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 ; wide: at mid-rail both devices are weak at slow_cold, and a residue left here carries into the next cycle
XMEP resp phi1b resn vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1 ; twice XMEN
.ends
