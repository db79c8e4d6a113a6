* small inverter for the DAC and decoder
.subckt dig_inv vdd vss a y
*.pininfo vdd:B vss:B a:I y:O
XMP y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; twice the NMOS for equal edges
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u ; small, loads are a few fF
.ends
