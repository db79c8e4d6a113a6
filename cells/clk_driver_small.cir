* phase driver, up to 60 fF
.subckt clk_driver_small vdd vss a y
*.pininfo vdd:B vss:B a:I y:O
XMP y a vdd vdd sg13_lv_pmos w=2u l=0.13u ; 0.2 ns edges into 60 fF
XMN y a vss vss sg13_lv_nmos w=1u l=0.13u ; half the PMOS for equal edges
.ends
