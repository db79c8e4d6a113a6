* two-stage Miller OTA, telescopic first stage
.subckt ota vdd vss inp inn outp outn vbp vbn vbnc vpc cmn phi1
*.pininfo vdd:B vss:B inp:I inn:I outp:O outn:O vbp:I vbn:I vbnc:I vpc:I cmn:I phi1:I
* tail
XM1 tail vbp vdd vdd sg13_lv_pmos w=56u l=1u ng=14 m=1 ; 14 bias units
* input pair
XM2 dp inp tail tail sg13_lv_pmos w=40u l=0.5u ng=8 m=1 ; weak inversion for gm, 20 um2 for offset
XM3 dn inn tail tail sg13_lv_pmos w=40u l=0.5u ng=8 m=1 ; as XM2
* cascodes
XM4 xp vpc dp vdd sg13_lv_pmos w=40u l=0.3u ng=8 m=1 ; gate tracks vicm, leaving the pair its drain room
XM5 xn vpc dn vdd sg13_lv_pmos w=40u l=0.3u ng=8 m=1 ; as XM4
* cascode loads
XM6 xn vbnc sn vss sg13_lv_nmos w=18u l=1u ng=2 m=1 ; L = 1u for output resistance
XM7 xp vbnc sp vss sg13_lv_nmos w=18u l=1u ng=2 m=1 ; as XM6
XM8 sn vbn vss vss sg13_lv_nmos w=2.6u l=1u ng=1 m=1 ; fixed part of the load, sized so that the output common-mode error is centred over the corners
XM9 sp vbn vss vss sg13_lv_nmos w=2.6u l=1u ng=1 m=1 ; as XM8
XM10 sn cmn vss vss sg13_lv_nmos w=12u l=1u ng=6 m=1 ; common-mode control, six sevenths, for a small common-mode error
XM11 sp cmn vss vss sg13_lv_nmos w=12u l=1u ng=6 m=1 ; as XM10
* output stage
XM12 outp xp vss vss sg13_lv_nmos w=7u l=1u ng=2 m=1 ; Vgs sets the first-stage output level
XM13 outn xn vss vss sg13_lv_nmos w=7u l=1u ng=2 m=1 ; as XM12
XM14 outp vbp vdd vdd sg13_lv_pmos w=24u l=1u ng=6 m=1 ; 6 bias units, slews the load at slow_cold
XM15 outn vbp vdd vdd sg13_lv_pmos w=24u l=1u ng=6 m=1 ; as XM14
* Miller compensation
XR1 xp mp vss rppd w=0.5u l=15u b=0 m=1 ; above 1/gm2, zero in the left half plane
XR2 xn mn vss rppd w=0.5u l=15u b=0 m=1 ; as XR1
XC1 mp outp cap_cmim w=21.6u l=21.6u m=1 ; 0.7 pF sets GBW
XC2 mn outn cap_cmim w=21.6u l=21.6u m=1 ; as XC1
* first-stage equalizer in phi1
XM16 xp phi1 xn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; keeps stage 1 out of saturation during reset
.ends
