* switched-capacitor common-mode feedback, switches and control stage
.subckt cmfb vdd vss vcm vbp outp outn cmc rp1 rp2 rn1 rn2 cmn phi1 phi1b phi2 phi2b
*.pininfo vdd:B vss:B vcm:I vbp:I outp:I outn:I cmc:B rp1:B rp2:B rn1:B rn2:B cmn:O phi1:I phi1b:I phi2:I phi2b:I
* control stage
XMC cmn cmc vdd vdd sg13_lv_pmos w=12u l=1u ng=3 m=1 ; three bias units, so cmc = vbp gives the nominal current
XMD cmn cmn vss vss sg13_lv_nmos w=6u l=1u ng=3 m=1 ; three load units: the mirror gain of 2 keeps the loop gain while the pole at cmn moves up
* refresh in phi1
XM1 rp1 phi1 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; small, 97 fF to refresh in 245 ns
XM2 rp1 phi1b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; twice the NMOS, as in every gate below
XM3 rp2 phi1 vbp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM4 rp2 phi1b vbp vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM5 rn1 phi1 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM6 rn1 phi1b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM7 rn2 phi1 vbp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM8 rn2 phi1b vbp vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* charge sharing in phi2
XM9 rp1 phi2 outp vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; wide enough that its pole with the refresh capacitor stays above the common-mode crossover at slow_cold
XM10 rp1 phi2b outp vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XM11 rp2 phi2 cmc vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM12 rp2 phi2b cmc vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XM13 rn1 phi2 outn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM14 rn1 phi2b outn vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XM15 rn2 phi2 cmc vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM16 rn2 phi2b cmc vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
.ends
