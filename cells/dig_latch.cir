* transmission-gate D latch, transparent while en is high
.subckt dig_latch vdd vss d en enb q qb
*.pininfo vdd:B vss:B d:I en:I enb:I q:O qb:O

* input gate
XMNI d en store vss sg13_lv_nmos w=0.3u l=0.13u ; minimum, drives one inverter
XMPI d enb store vdd sg13_lv_pmos w=0.6u l=0.13u ; twice the NMOS

* storage loop
XI1 vdd vss store qb dig_inv
XI2 vdd vss qb q dig_inv
XMNF q enb store vss sg13_lv_nmos w=0.3u l=0.13u ; closes the loop while en is low
XMPF q en store vdd sg13_lv_pmos w=0.6u l=0.13u ; twice the NMOS
.ends
