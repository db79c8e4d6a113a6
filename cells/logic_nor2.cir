* two-input NOR
.subckt logic_nor2 vdd vss a b y
*.pininfo vdd:B vss:B a:I b:I y:O
XMPA mid a vdd vdd sg13_lv_pmos w=2u l=0.13u ; stacked pair at twice the inverter width
XMPB y b mid vdd sg13_lv_pmos w=2u l=0.13u
XMNA y a vss vss sg13_lv_nmos w=0.5u l=0.13u
XMNB y b vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
