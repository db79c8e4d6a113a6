* flash9: 8 comparators at (k - 4.5) * 150 mV
.subckt flash9 vdd vss inp inn clk tap2 tap6 tap10 tap14 tap18 tap22 tap26 tap30 b1 b2 b3 b4 b5 b6 b7 b8
* comparators
xc1 vdd vss clk inp inn tap2 tap30 b1 b1b strongarm
xc2 vdd vss clk inp inn tap6 tap26 b2 b2b strongarm
xc3 vdd vss clk inp inn tap10 tap22 b3 b3b strongarm
xc4 vdd vss clk inp inn tap14 tap18 b4 b4b strongarm
xc5 vdd vss clk inp inn tap18 tap14 b5 b5b strongarm
xc6 vdd vss clk inp inn tap22 tap10 b6 b6b strongarm
xc7 vdd vss clk inp inn tap26 tap6 b7 b7b strongarm
xc8 vdd vss clk inp inn tap30 tap2 b8 b8b strongarm
.ends flash9
