* flash17: 16 comparators at 37.5 * (2k - 17) mV
.subckt flash17 vdd vss inp inn clk tap1 tap3 tap5 tap7 tap9 tap11 tap13 tap15 tap17 tap19 tap21 tap23 tap25 tap27 tap29 tap31 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16
* comparators
xc1 vdd vss clk inp inn tap1 tap31 e1 e1b strongarm
xc2 vdd vss clk inp inn tap3 tap29 e2 e2b strongarm
xc3 vdd vss clk inp inn tap5 tap27 e3 e3b strongarm
xc4 vdd vss clk inp inn tap7 tap25 e4 e4b strongarm
xc5 vdd vss clk inp inn tap9 tap23 e5 e5b strongarm
xc6 vdd vss clk inp inn tap11 tap21 e6 e6b strongarm
xc7 vdd vss clk inp inn tap13 tap19 e7 e7b strongarm
xc8 vdd vss clk inp inn tap15 tap17 e8 e8b strongarm
xc9 vdd vss clk inp inn tap17 tap15 e9 e9b strongarm
xc10 vdd vss clk inp inn tap19 tap13 e10 e10b strongarm
xc11 vdd vss clk inp inn tap21 tap11 e11 e11b strongarm
xc12 vdd vss clk inp inn tap23 tap9 e12 e12b strongarm
xc13 vdd vss clk inp inn tap25 tap7 e13 e13b strongarm
xc14 vdd vss clk inp inn tap27 tap5 e14 e14b strongarm
xc15 vdd vss clk inp inn tap29 tap3 e15 e15b strongarm
xc16 vdd vss clk inp inn tap31 tap1 e16 e16b strongarm
.ends flash17
