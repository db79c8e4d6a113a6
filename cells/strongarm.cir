* StrongARM latch comparator, differential-difference input, output SR latch
.subckt strongarm vdd vss clk inp inn refp refn outp outn
*.pininfo vdd:B vss:B clk:I inp:I inn:I refp:I refn:I outp:O outn:O
* tail
XMT tail clk vss vss sg13_lv_nmos w=0.3u l=1u ; weak on purpose: less channel charge in the inputs, so less kickback
* gate isolation
* Each input gate sits behind 50 kOhm, so the charge that a gate draws when the tail falls stays on that
* gate for the first nanoseconds of the decision. The signal and reference gates of a balanced comparator
* then see the same kick, and the shared residue and tap nodes are barely disturbed.
XRIP inp gip vss rppd w=0.5u l=97u b=0 m=1 ; 50 kOhm, about 2 ns with the gate
XRRN refn grn vss rppd w=0.5u l=97u b=0 m=1 ; as XRIP
XRIN inn gin vss rppd w=0.5u l=97u b=0 m=1 ; as XRIP
XRRP refp grp vss rppd w=0.5u l=97u b=0 m=1 ; as XRIP
* input pairs
XMIP dp gip tail vss sg13_lv_nmos w=4u l=1u ; 4 um2 for offset, long l for a low threshold
XMRN dp grn tail vss sg13_lv_nmos w=4u l=1u ; 4 um2 for offset
XMIN dn gin tail vss sg13_lv_nmos w=4u l=1u ; 4 um2 for offset
XMRP dn grp tail vss sg13_lv_nmos w=4u l=1u ; 4 um2 for offset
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
