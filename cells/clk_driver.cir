* phase driver, up to 150 fF
.subckt clk_driver vdd vss a y
*.pininfo vdd:B vss:B a:I y:O
XMP y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; 0.2 ns edges into 150 fF
XMN y a vss vss sg13_lv_nmos w=2u l=0.13u ; half the PMOS for equal edges
.ends
