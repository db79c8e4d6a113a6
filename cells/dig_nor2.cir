* small two-input NOR
.subckt dig_nor2 vdd vss a b y
*.pininfo vdd:B vss:B a:I b:I y:O
XMPA mid a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; stacked pair at twice the inverter width
XMPB y b mid vdd sg13_lv_pmos w=1.2u l=0.13u ; stacked pair at twice the inverter width
XMNA y a vss vss sg13_lv_nmos w=0.3u l=0.13u ; as in dig_inv
XMNB y b vss vss sg13_lv_nmos w=0.3u l=0.13u ; as in dig_inv
.ends
