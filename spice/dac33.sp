* 33-level DAC: 32 unit capacitors a side on the summing nodes
.subckt dac33 vdd vss topp topn vrefp vrefn vcm hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9 hi10 hi11 hi12 hi13 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10 lo11 lo12 lo13
* Groups of four share one element. A p-side unit takes (hi, lo) and an n-side unit (lo, hi), so
* the n side always moves opposite to the p side.

* element 0, group 1
xp0_0 vdd vss topp vrefp vrefn vcm hi0 lo0 dac_unit
xn0_0 vdd vss topn vrefp vrefn vcm lo0 hi0 dac_unit
xp0_1 vdd vss topp vrefp vrefn vcm hi0 lo0 dac_unit
xn0_1 vdd vss topn vrefp vrefn vcm lo0 hi0 dac_unit
xp0_2 vdd vss topp vrefp vrefn vcm hi0 lo0 dac_unit
xn0_2 vdd vss topn vrefp vrefn vcm lo0 hi0 dac_unit
xp0_3 vdd vss topp vrefp vrefn vcm hi0 lo0 dac_unit
xn0_3 vdd vss topn vrefp vrefn vcm lo0 hi0 dac_unit

* element 1, group 2
xp1_0 vdd vss topp vrefp vrefn vcm hi1 lo1 dac_unit
xn1_0 vdd vss topn vrefp vrefn vcm lo1 hi1 dac_unit
xp1_1 vdd vss topp vrefp vrefn vcm hi1 lo1 dac_unit
xn1_1 vdd vss topn vrefp vrefn vcm lo1 hi1 dac_unit
xp1_2 vdd vss topp vrefp vrefn vcm hi1 lo1 dac_unit
xn1_2 vdd vss topn vrefp vrefn vcm lo1 hi1 dac_unit
xp1_3 vdd vss topp vrefp vrefn vcm hi1 lo1 dac_unit
xn1_3 vdd vss topn vrefp vrefn vcm lo1 hi1 dac_unit

* element 2, group 3
xp2_0 vdd vss topp vrefp vrefn vcm hi2 lo2 dac_unit
xn2_0 vdd vss topn vrefp vrefn vcm lo2 hi2 dac_unit
xp2_1 vdd vss topp vrefp vrefn vcm hi2 lo2 dac_unit
xn2_1 vdd vss topn vrefp vrefn vcm lo2 hi2 dac_unit
xp2_2 vdd vss topp vrefp vrefn vcm hi2 lo2 dac_unit
xn2_2 vdd vss topn vrefp vrefn vcm lo2 hi2 dac_unit
xp2_3 vdd vss topp vrefp vrefn vcm hi2 lo2 dac_unit
xn2_3 vdd vss topn vrefp vrefn vcm lo2 hi2 dac_unit

* elements 3 to 6, units of group 4
xp3_0 vdd vss topp vrefp vrefn vcm hi3 lo3 dac_unit
xn3_0 vdd vss topn vrefp vrefn vcm lo3 hi3 dac_unit

xp4_0 vdd vss topp vrefp vrefn vcm hi4 lo4 dac_unit
xn4_0 vdd vss topn vrefp vrefn vcm lo4 hi4 dac_unit

xp5_0 vdd vss topp vrefp vrefn vcm hi5 lo5 dac_unit
xn5_0 vdd vss topn vrefp vrefn vcm lo5 hi5 dac_unit

xp6_0 vdd vss topp vrefp vrefn vcm hi6 lo6 dac_unit
xn6_0 vdd vss topn vrefp vrefn vcm lo6 hi6 dac_unit

* elements 7 to 10, units of group 5
xp7_0 vdd vss topp vrefp vrefn vcm hi7 lo7 dac_unit
xn7_0 vdd vss topn vrefp vrefn vcm lo7 hi7 dac_unit

xp8_0 vdd vss topp vrefp vrefn vcm hi8 lo8 dac_unit
xn8_0 vdd vss topn vrefp vrefn vcm lo8 hi8 dac_unit

xp9_0 vdd vss topp vrefp vrefn vcm hi9 lo9 dac_unit
xn9_0 vdd vss topn vrefp vrefn vcm lo9 hi9 dac_unit

xp10_0 vdd vss topp vrefp vrefn vcm hi10 lo10 dac_unit
xn10_0 vdd vss topn vrefp vrefn vcm lo10 hi10 dac_unit

* element 11, group 6
xp11_0 vdd vss topp vrefp vrefn vcm hi11 lo11 dac_unit
xn11_0 vdd vss topn vrefp vrefn vcm lo11 hi11 dac_unit
xp11_1 vdd vss topp vrefp vrefn vcm hi11 lo11 dac_unit
xn11_1 vdd vss topn vrefp vrefn vcm lo11 hi11 dac_unit
xp11_2 vdd vss topp vrefp vrefn vcm hi11 lo11 dac_unit
xn11_2 vdd vss topn vrefp vrefn vcm lo11 hi11 dac_unit
xp11_3 vdd vss topp vrefp vrefn vcm hi11 lo11 dac_unit
xn11_3 vdd vss topn vrefp vrefn vcm lo11 hi11 dac_unit

* element 12, group 7
xp12_0 vdd vss topp vrefp vrefn vcm hi12 lo12 dac_unit
xn12_0 vdd vss topn vrefp vrefn vcm lo12 hi12 dac_unit
xp12_1 vdd vss topp vrefp vrefn vcm hi12 lo12 dac_unit
xn12_1 vdd vss topn vrefp vrefn vcm lo12 hi12 dac_unit
xp12_2 vdd vss topp vrefp vrefn vcm hi12 lo12 dac_unit
xn12_2 vdd vss topn vrefp vrefn vcm lo12 hi12 dac_unit
xp12_3 vdd vss topp vrefp vrefn vcm hi12 lo12 dac_unit
xn12_3 vdd vss topn vrefp vrefn vcm lo12 hi12 dac_unit

* element 13, group 8
xp13_0 vdd vss topp vrefp vrefn vcm hi13 lo13 dac_unit
xn13_0 vdd vss topn vrefp vrefn vcm lo13 hi13 dac_unit
xp13_1 vdd vss topp vrefp vrefn vcm hi13 lo13 dac_unit
xn13_1 vdd vss topn vrefp vrefn vcm lo13 hi13 dac_unit
xp13_2 vdd vss topp vrefp vrefn vcm hi13 lo13 dac_unit
xn13_2 vdd vss topn vrefp vrefn vcm lo13 hi13 dac_unit
xp13_3 vdd vss topp vrefp vrefn vcm hi13 lo13 dac_unit
xn13_3 vdd vss topn vrefp vrefn vcm lo13 hi13 dac_unit
.ends dac33
