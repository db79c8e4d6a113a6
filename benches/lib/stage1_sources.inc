* Bench around stage1: supply, references, clock, input, control bits and the stage-2 stand-in.
* The deck that includes this sets the start, the clock, the input (sine of ampl and fin plus vdc), the
* references' source resistance rref and decoupling cref, the control bits, the supply ramp tramp, refup
* and a supply step of the fraction dstep, down over 1 us from tdown and back up over 1 us from tup.

* The run starts with every node at zero (uic) and the supply ramps up over tramp. The references come from
* outside the stage: with refup = 1 they are up before it, on their own decoupling, and with refup = 0 they
* ramp with the supply.
vvdd vdd_src 0 pwl(0 0 {tramp} {vdd} {tdown} {vdd} {tdown+1u} {vdd*(1-dstep)} {tup} {vdd*(1-dstep)} {tup+1u} {vdd})
rvdd vdd_src vdd 0.5
cvdd vdd 0 1n
vvrefp vrefp_src 0 pwl(0 {refup*vrefp} {tramp} {vrefp})
rvrefp vrefp_src vrefp {rref}
cvrefp vrefp 0 {cref}
vvrefn vrefn_src 0 pwl(0 {refup*vrefn} {tramp} {vrefn})
rvrefn vrefn_src vrefn {rref}
cvrefn vrefn 0 {cref}
vvcm vcm_src 0 pwl(0 {refup*vcm} {tramp} {vcm})
rvcm vcm_src vcm {rref}
cvcm vcm 0 {cref}
.if (refup == 1)
.ic v(vrefp)={vrefp} v(vrefn)={vrefn} v(vcm)={vcm}
.endif

* 2 MHz clock, rising at tfirst + k tclk. It is high through the start, so the stage waits in phi1 with
* the summing nodes held by their reset switches; its level follows the supply.
vclk clk_ideal 0 pulse(1 0 {tfirst+tclk/2} 200p 200p {tclk/2-200p} {tclk})
bclk clk_src 0 v = v(clk_ideal)*v(vdd_src)
rclk clk_src clk 50

* input, differential, through 50 Ohm a side; its phase counts from 20 ns before the first clk rise
vinp vinp_src 0 sin({vcm+vdc/2} {ampl/2} {fin} 0 0 {phase-360*fin*(tfirst-20n)})
vinn vinn_src 0 sin({vcm-vdc/2} {-ampl/2} {fin} 0 0 {phase-360*fin*(tfirst-20n)})
rinp vinp_src vinp 50
rinn vinn_src vinn 50

* Stage-2 stand-in, clocked by the stage's own phases: it samples the residue while phi2e is high,
* opening where the residue is taken, and is reset to vcm in phi1.
xstage2 vdd 0 vcm resp resn phi1 phi1b phi2e phi2eb stage2_load

* the stage
xdut vdd 0 vinp vinn vcm vrefp vrefn clk cal t1 t2 t3
+ d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7
+ d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 d2_8 d2_9 d2_10 d2_11 d2_12 d2_13 d2_14 d2_15
+ resp resn phi1 phi1b phi2e phi2eb stage1

* control bits through 100 Ohm
rcal cal_src cal 100
rt1 t1_src t1 100
rt2 t2_src t2 100
rt3 t3_src t3 100
