* StrongARM latch comparator, differential-difference input, output SR latch
.subckt strongarm vdd vss clk inp inn refp refn outp outn
*.pininfo vdd:B vss:B clk:I inp:I inn:I refp:I refn:I outp:O outn:O
* tail
XMT tail clk vss vss sg13_lv_nmos w=0.3u l=1u ; weak on purpose: less channel charge in the inputs, so less kickback
* input pairs
XMIP dp inp tail vss sg13_lv_nmos w=4u l=1u ; 4 um2 for offset, long l for a low threshold
XMRN dp refn tail vss sg13_lv_nmos w=4u l=1u ; 4 um2 for offset
XMIN dn inn tail vss sg13_lv_nmos w=4u l=1u ; 4 um2 for offset
XMRP dn refp tail vss sg13_lv_nmos w=4u l=1u ; 4 um2 for offset
* cross-coupled latch
XMLNP xp xn dp vss sg13_lv_nmos w=2u l=0.5u ; 1 um2, its offset reaches the input at about 0.6
XMLNN xn xp dn vss sg13_lv_nmos w=2u l=0.5u ; 1 um2, its offset reaches the input at about 0.6
XMLPP xp xn vdd vdd sg13_lv_pmos w=1u l=0.5u ; 0.5 um2, its offset hardly reaches the input
XMLPN xn xp vdd vdd sg13_lv_pmos w=1u l=0.5u ; 0.5 um2, its offset hardly reaches the input
* reset
XMSXP xp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; small, resets in a few ns
XMSXN xn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; small, resets in a few ns
XMSDP dp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; small, resets in a few ns
XMSDN dn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; small, resets in a few ns
* output latch
XBP vdd vss xp setp logic_inv
XBN vdd vss xn setn logic_inv
XLN vdd vss setp outp outn logic_nor2
XLP vdd vss setn outn outp logic_nor2
.ends
