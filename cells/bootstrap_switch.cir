* bootstrapped NMOS sampling switch
.subckt bootstrap_switch vdd vss phis phisb vin vout
*.pininfo vdd:B vss:B phis:I phisb:I vin:I vout:O

* sampling switch
XMS vout gate vin vss sg13_lv_nmos w=24u l=0.13u ng=8 ; 0.25 ns on Cs at slow_cold, keeps the Ron distortion under 0.2 mV

* boost capacitor, charged to vdd while off
XCB top bot cap_cmim w=23u l=23u m=1 ; 0.8 pF, about 10 times the gate load
XMT top gate vdd top sg13_lv_pmos w=2u l=0.13u ; charges the top plate while the gate is low
XMB bot phisb vss vss sg13_lv_nmos w=4u l=0.13u ; pulls the gate down by vin first, ahead of the cascode path
CW1 top vss 8f
CW2 bot vss 20f

* gate discharge, cascoded because the gate reaches vin + vdd
* A strong pull-down would drop the cascode source before the gate and put 1.6 V across it.
XMG1 gate vdd casc vss sg13_lv_nmos w=8u l=0.13u ; wide, so its source stays high while the gate falls
XMG2 casc phisb vss vss sg13_lv_nmos w=0.6u l=0.8u ; weak, 1.5 ns gate fall at slow_cold, cascode Vds within vdd
XMC casc phisb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; holds the cascode source at vdd while on

* gate charge while on
XM3 gate pgate top top sg13_lv_pmos w=4u l=0.13u ; top plate to the gate, 1 ns rise
XMX pgate phis vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; holds the top-plate switch off
XMK pgate phis bot vss sg13_lv_nmos w=0.5u l=0.13u ; starts the top-plate switch
XM8 pgate gate bot vss sg13_lv_nmos w=0.5u l=0.13u ; keeps its gate at vin once boosted
XM13 bot gate vin vss sg13_lv_nmos w=3u l=0.13u ; bottom plate follows vin
CW3 gate vss 8f
.ends
