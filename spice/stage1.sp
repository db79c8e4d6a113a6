* viepipe stage 1: sampling, flash9, DAC, residue amplifier and flash17
.subckt stage1 vdd vss vinp vinn vcm vrefp vrefn clk cal t1 t2 t3
+ d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7
+ d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 d2_8 d2_9 d2_10 d2_11 d2_12 d2_13 d2_14 d2_15
+ resp resn phi1 phi1b phi2e phi2eb

* phases
xclock vdd vss clk cal phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb phis phisb phicm phicmb c9 c17 clockgen

* bottom-plate sampling
xswitchp vdd vss phis phisb vinp botp bootstrap_switch
xswitchn vdd vss phis phisb vinn botn bootstrap_switch
xsample vdd vss botp botn sump sumn vcm phicm phicmb sample_caps

* reference ladder shared by both flashes
xladder vrefp vrefn vss tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 ref_ladder

* flash9 on the live input
xflash9 vdd vss vinp vinn c9 tap2 tap6 tap10 tap14 tap18 tap22 tap26 tap30 b1 b2 b3 b4 b5 b6 b7 b8 flash9

* commit latches, calibration gating and DAC
xdecode vdd vss phi1 phi1b phi2 phi2b cal t1 t2 t3 b1 b2 b3 b4 b5 b6 b7 b8
+ d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9 hi10 hi11 hi12 hi13
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10 lo11 lo12 lo13 dac_decode
xdac vdd vss sump sumn vrefp vrefn vcm
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9 hi10 hi11 hi12 hi13
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10 lo11 lo12 lo13 dac33

* residue amplifier
* Wiring estimates of the nets that join it to the DAC, the sampling capacitors and flash17.
cwsp sump vss 20f
cwsn sumn vss 20f
cwrp resp vss 30f
cwrn resn vss 30f
xamp vdd vss vcm sump sumn resp resn resp resn phi1 phi1b phi1e phi1eb phi2 phi2b ra

* back-end flash on the residue
xflash17 vdd vss resp resn c17 tap1 tap3 tap5 tap7 tap9 tap11 tap13 tap15 tap17 tap19 tap21 tap23 tap25 tap27 tap29 tap31
+ d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 d2_8 d2_9 d2_10 d2_11 d2_12 d2_13 d2_14 d2_15 flash17
.ends stage1
