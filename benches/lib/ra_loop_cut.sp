* ra with the OTA outputs brought out for the loop-gain probe
* Keep it line for line with cells/ra.cir: only the OTA outputs (otap, otan) and the ports after them differ.
.subckt ra_cut vdd vss vcm sump sumn resp resn phi1 phi1b phi1e phi1eb phi2 phi2b otap otan vicm vbp cmc
Xbias vdd vss vbp vbn vbnc vpc vicm bias
Xota vdd vss sumn sump otap otan vbp vbn vbnc vpc cmn phi1 ota
Xcmfb vdd vss vcm vbp resp resn cmc rp1 rp2 rn1 rn2 cmn phi1 phi1b phi2 phi2b cmfb
XCfp resp sump cap_cmim w=22.3u l=22.3u m=1
XCfn resn sumn cap_cmim w=22.3u l=22.3u m=1
XCsp resp cmc cap_cmim w=8u l=8u m=1
XCsn resn cmc cap_cmim w=8u l=8u m=1
XCrp rp1 rp2 cap_cmim w=8u l=8u m=1
XCrn rn1 rn2 cap_cmim w=8u l=8u m=1
XCcm cmc vss cap_cmim w=32u l=32u m=1
XMRP sump phi1e vicm vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMRN sumn phi1e vicm vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMRD sump phi1e sumn vss sg13_lv_nmos w=24u l=0.13u ng=4 m=1
XMEN resp phi1 resn vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMEP resp phi1b resn vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
CW1 sump vss 20f
CW2 sumn vss 20f
CW3 resp vss 30f
CW4 resn vss 30f
.ends
