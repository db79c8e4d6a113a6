* Stage-2 stand-in: 0.75 pF cap_cmim a side, sampled in phi2 and reset to vcm in phi1
.subckt stage2_load vdd vss vcm inp inn phi1 phi1b phi2 phi2b
* sampling switches, transmission gates
xmsnp inp phi2 sp vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmspp inp phi2b sp vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmsnn inn phi2 sn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmspn inn phi2b sn vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
* sampling capacitors, 0.75 pF (Cs/4 of stage 2)
xcsp sp vss cap_cmim w=22.3u l=22.3u m=1
xcsn sn vss cap_cmim w=22.3u l=22.3u m=1
* reset to vcm
xmrnp sp phi1 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmrpp sp phi1b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmrnn sn phi1 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmrpn sn phi1b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends
