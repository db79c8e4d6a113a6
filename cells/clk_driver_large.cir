* comparator clock driver, up to 250 fF
.subckt clk_driver_large vdd vss a y
*.pininfo vdd:B vss:B a:I y:O
XMP y a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; 0.2 ns edges into 250 fF
XMN y a vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; half the PMOS for equal edges
.ends
