* sampling capacitors with bottom-plate switches to vcm
.subckt sample_caps vdd vss botp botn topp topn vcm phicm phicmb
*.pininfo vdd:B vss:B botp:B botn:B topp:B topn:B vcm:B phicm:I phicmb:I

* sampling capacitors
XCSP topp botp cap_cmim w=44.7u l=44.7u m=1 ; 3 pF, kT/C budget at 105 C
XCSN topn botn cap_cmim w=44.7u l=44.7u m=1 ; 3 pF, kT/C budget at 105 C

* plate parasitics
CWBP botp vss 200f
CWBN botn vss 200f
CWTP topp vss 20f
CWTN topn vss 20f

* bottom plates to vcm
* Near vcm at slow_cold the NMOS is off and the PMOS has 0.6 V of gate drive, hence its width.
XMNP botp phicm vcm vss sg13_lv_nmos w=6u l=0.13u ng=2 ; helps at fast and hot corners
XMPP botp phicmb vcm vdd sg13_lv_pmos w=96u l=0.13u ng=16 ; carries vcm at slow_cold, 11 ns on Cs
XMNN botn phicm vcm vss sg13_lv_nmos w=6u l=0.13u ng=2 ; helps at fast and hot corners
XMPN botn phicmb vcm vdd sg13_lv_pmos w=96u l=0.13u ng=16 ; carries vcm at slow_cold, 11 ns on Cs
.ends
