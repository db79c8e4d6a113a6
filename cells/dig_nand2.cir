* small two-input NAND
.subckt dig_nand2 vdd vss a b y
*.pininfo vdd:B vss:B a:I b:I y:O
XMPA y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; as in dig_inv
XMPB y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; as in dig_inv
XMNA y a mid vss sg13_lv_nmos w=0.6u l=0.13u ; stacked pair at twice the inverter width
XMNB mid b vss vss sg13_lv_nmos w=0.6u l=0.13u ; stacked pair at twice the inverter width
.ends
