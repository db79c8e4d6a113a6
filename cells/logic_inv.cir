* static CMOS inverter
.subckt logic_inv vdd vss a y
*.pininfo vdd:B vss:B a:I y:O
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ; about twice the NMOS for equal edges
XMN y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
