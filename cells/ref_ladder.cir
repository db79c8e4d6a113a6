* reference ladder, 32 equal rppd segments
.subckt ref_ladder vrefp vrefn vss tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
*.pininfo vrefp:I vrefn:I vss:B tap1:O tap2:O tap3:O tap4:O tap5:O tap6:O tap7:O tap8:O tap9:O tap10:O tap11:O tap12:O tap13:O tap14:O tap15:O tap16:O tap17:O tap18:O tap19:O tap20:O tap21:O tap22:O tap23:O tap24:O tap25:O tap26:O tap27:O tap28:O tap29:O tap30:O tap31:O
* segments
XR1 vrefn tap1 vss rppd w=2u l=4.4u b=0 m=1 ; 603 Ohm, 19.3 kOhm in all keeps the references under 20 uW
XR2 tap1 tap2 vss rppd w=2u l=4.4u b=0 m=1 ; equal segment
XR3 tap2 tap3 vss rppd w=2u l=4.4u b=0 m=1 ; equal segment
XR4 tap3 tap4 vss rppd w=2u l=4.4u b=0 m=1 ; equal segment
XR5 tap4 tap5 vss rppd w=2u l=4.4u b=0 m=1 ; equal segment
XR6 tap5 tap6 vss rppd w=2u l=4.4u b=0 m=1 ; equal segment
XR7 tap6 tap7 vss rppd w=2u l=4.4u b=0 m=1 ; equal segment
XR8 tap7 tap8 vss rppd w=2u l=4.4u b=0 m=1 ; equal segment
XR9 tap8 tap9 vss rppd w=2u l=4.4u b=0 m=1 ; equal segment
XR10 tap9 tap10 vss rppd w=2u l=4.4u b=0 m=1 ; equal segment
XR11 tap10 tap11 vss rppd w=2u l=4.4u b=0 m=1 ; equal segment
XR12 tap11 tap12 vss rppd w=2u l=4.4u b=0 m=1 ; equal segment
XR13 tap12 tap13 vss rppd w=2u l=4.4u b=0 m=1 ; equal segment
XR14 tap13 tap14 vss rppd w=2u l=4.4u b=0 m=1 ; equal segment
XR15 tap14 tap15 vss rppd w=2u l=4.4u b=0 m=1 ; equal segment
XR16 tap15 tap16 vss rppd w=2u l=4.4u b=0 m=1 ; equal segment
XR17 tap16 tap17 vss rppd w=2u l=4.4u b=0 m=1 ; equal segment
XR18 tap17 tap18 vss rppd w=2u l=4.4u b=0 m=1 ; equal segment
XR19 tap18 tap19 vss rppd w=2u l=4.4u b=0 m=1 ; equal segment
XR20 tap19 tap20 vss rppd w=2u l=4.4u b=0 m=1 ; equal segment
XR21 tap20 tap21 vss rppd w=2u l=4.4u b=0 m=1 ; equal segment
XR22 tap21 tap22 vss rppd w=2u l=4.4u b=0 m=1 ; equal segment
XR23 tap22 tap23 vss rppd w=2u l=4.4u b=0 m=1 ; equal segment
XR24 tap23 tap24 vss rppd w=2u l=4.4u b=0 m=1 ; equal segment
XR25 tap24 tap25 vss rppd w=2u l=4.4u b=0 m=1 ; equal segment
XR26 tap25 tap26 vss rppd w=2u l=4.4u b=0 m=1 ; equal segment
XR27 tap26 tap27 vss rppd w=2u l=4.4u b=0 m=1 ; equal segment
XR28 tap27 tap28 vss rppd w=2u l=4.4u b=0 m=1 ; equal segment
XR29 tap28 tap29 vss rppd w=2u l=4.4u b=0 m=1 ; equal segment
XR30 tap29 tap30 vss rppd w=2u l=4.4u b=0 m=1 ; equal segment
XR31 tap30 tap31 vss rppd w=2u l=4.4u b=0 m=1 ; equal segment
XR32 tap31 vrefp vss rppd w=2u l=4.4u b=0 m=1 ; equal segment
* tap decoupling against comparator kickback
XC1 tap1 vss cap_cmim w=36.5u l=36.5u m=1 ; 2 pF, holds the kick of two comparators to a few mV
XC2 tap2 vss cap_cmim w=36.5u l=36.5u m=1 ; 2 pF
XC3 tap3 vss cap_cmim w=36.5u l=36.5u m=1 ; 2 pF
XC5 tap5 vss cap_cmim w=36.5u l=36.5u m=1 ; 2 pF
XC6 tap6 vss cap_cmim w=36.5u l=36.5u m=1 ; 2 pF
XC7 tap7 vss cap_cmim w=36.5u l=36.5u m=1 ; 2 pF
XC9 tap9 vss cap_cmim w=36.5u l=36.5u m=1 ; 2 pF
XC10 tap10 vss cap_cmim w=36.5u l=36.5u m=1 ; 2 pF
XC11 tap11 vss cap_cmim w=36.5u l=36.5u m=1 ; 2 pF
XC13 tap13 vss cap_cmim w=36.5u l=36.5u m=1 ; 2 pF
XC14 tap14 vss cap_cmim w=36.5u l=36.5u m=1 ; 2 pF
XC15 tap15 vss cap_cmim w=36.5u l=36.5u m=1 ; 2 pF
XC17 tap17 vss cap_cmim w=36.5u l=36.5u m=1 ; 2 pF
XC18 tap18 vss cap_cmim w=36.5u l=36.5u m=1 ; 2 pF
XC19 tap19 vss cap_cmim w=36.5u l=36.5u m=1 ; 2 pF
XC21 tap21 vss cap_cmim w=36.5u l=36.5u m=1 ; 2 pF
XC22 tap22 vss cap_cmim w=36.5u l=36.5u m=1 ; 2 pF
XC23 tap23 vss cap_cmim w=36.5u l=36.5u m=1 ; 2 pF
XC25 tap25 vss cap_cmim w=36.5u l=36.5u m=1 ; 2 pF
XC26 tap26 vss cap_cmim w=36.5u l=36.5u m=1 ; 2 pF
XC27 tap27 vss cap_cmim w=36.5u l=36.5u m=1 ; 2 pF
XC29 tap29 vss cap_cmim w=36.5u l=36.5u m=1 ; 2 pF
XC30 tap30 vss cap_cmim w=36.5u l=36.5u m=1 ; 2 pF
XC31 tap31 vss cap_cmim w=36.5u l=36.5u m=1 ; 2 pF
.ends
