* two-phase non-overlapping clock generator
.subckt clockgen vdd vss clk cal phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb phis phisb phicm phicmb c9 c17
*.pininfo vdd:B vss:B clk:I cal:I phi1:O phi1b:O phi1e:O phi1eb:O phi2:O phi2b:O phi2e:O phi2eb:O phis:O phisb:O phicm:O phicmb:O c9:O c17:O

* clock input buffer
XIN1 vdd vss clk clkn logic_inv
XIN2 vdd vss clkn tap0 logic_inv

* delay chain
* Every tap is taken from the one before it, so the edge order and the gaps hold at every corner.
* The first tap is two gate delays alone, about 0.5 ns after clk.
XA1 vdd vss tap0 ra1 logic_inv
XB1 vdd vss ra1 tap1 logic_inv

XA2 vdd vss tap1 ra2 logic_inv
XR2 ra2 rc2 vss rppd w=0.5u l=28u b=0 m=1 ; 15 kOhm, tap 2 ns after clk
XC2 rc2 vss cap_cmim w=8.1u l=8.1u m=1 ; 100 fF, sets the delay with the resistor
XB2 vdd vss rc2 tap2 logic_inv

XA3 vdd vss tap2 ra3 logic_inv
XR3 ra3 rc3 vss rppd w=0.5u l=68u b=0 m=1 ; 35 kOhm, tap 5 ns after clk
XC3 rc3 vss cap_cmim w=8.1u l=8.1u m=1 ; 100 fF, sets the delay with the resistor
XB3 vdd vss rc3 tap3 logic_inv

XA4 vdd vss tap3 ra4 logic_inv
XR4 ra4 rc4 vss rppd w=0.5u l=61u b=0 m=1 ; 32 kOhm, tap 8.5 ns after clk
XC4 rc4 vss cap_cmim w=8.1u l=8.1u m=1 ; 100 fF, sets the delay with the resistor
XB4 vdd vss rc4 tap4 logic_inv

* phase decoding
XG1E vdd vss tap3 tap1 p1e_n logic_nand2
XG1 vdd vss tap3 tap2 p1_n logic_nand2
XG2E vdd vss tap1 tap4 p2e logic_nor2
XG2 vdd vss tap2 tap4 p2 logic_nor2
XGC vdd vss cal cal_n logic_inv
XGP vdd vss p1_n p1 logic_inv
XGS vdd vss p1 cal_n ps_n logic_nand2
XGM vdd vss p2 cal pcm_n logic_nor2
XG2N vdd vss p2 p2_n logic_inv
XG2EN vdd vss p2e p2e_n logic_inv

* phi1 and phi1e drivers
XP1A vdd vss p1_n phi1 clk_driver
XP1B vdd vss p1_n p1_pre logic_inv
XP1C vdd vss p1_pre phi1b clk_driver
XP1EA vdd vss p1e_n phi1e clk_driver_small
XP1EB vdd vss p1e_n p1e_pre logic_inv
XP1EC vdd vss p1e_pre phi1eb clk_driver_small

* phi2 and phi2e drivers
XP2A vdd vss p2_n phi2 clk_driver
XP2B vdd vss p2 phi2b clk_driver
XP2EA vdd vss p2e_n phi2e clk_driver_small
XP2EB vdd vss p2e phi2eb clk_driver_small

* sampling and bottom-plate phases
XPSA vdd vss ps_n phis clk_driver_small
XPSB vdd vss ps_n ps_pre logic_inv
XPSC vdd vss ps_pre phisb clk_driver_small
XPMA vdd vss pcm_n phicm clk_driver_small
XPMB vdd vss pcm_n pcm_pre logic_inv
XPMC vdd vss pcm_pre phicmb clk_driver_large

* comparator clocks
XC9A vdd vss p1e_n c9_pre logic_inv
XC9B vdd vss c9_pre c9 clk_driver
XC17A vdd vss p2e_n c17_pre logic_inv
XC17B vdd vss c17_pre c17 clk_driver_large
.ends
