* Bench around stage1: supply, references, clock, input, control bits and the stage-2 stand-in.
* The deck that includes this sets the start, the clock, the input (sine of ampl and fin plus vdc), the
* references' source resistance rref and decoupling cref, and the control bits.

* supply and references through real source impedances
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
cvdd vdd 0 1n
vvrefp vrefp_src 0 {vrefp}
rvrefp vrefp_src vrefp {rref}
cvrefp vrefp 0 {cref}
vvrefn vrefn_src 0 {vrefn}
rvrefn vrefn_src vrefn {rref}
cvrefn vrefn 0 {cref}
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm {rref}
cvcm vcm 0 {cref}

* 2 MHz clock, rising at tfirst + k tclk. It starts high and stays high through the start, so that the
* operating point is taken in phi1 with the summing nodes held by their reset switches.
vclk clk_src 0 pulse({vdd} 0 {tfirst+tclk/2} 200p 200p {tclk/2-200p} {tclk})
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

* A comparator's tail in reset has no DC path, so the operating point fails at slow_cold without one.
* 1 TOhm from every node gives it; it carries 1 pA at 1 V, which moves a held summing node by 35 nV over
* one amplification phase.
.option rshunt=1e12

* Each comparator's output SR latch starts reset (outp low), so the operating point has one solution.
.ic v(xdut.b1)=0 v(xdut.b2)=0 v(xdut.b3)=0 v(xdut.b4)=0 v(xdut.b5)=0 v(xdut.b6)=0 v(xdut.b7)=0 v(xdut.b8)=0
.ic v(xdut.xflash9.b1b)={vdd} v(xdut.xflash9.b2b)={vdd} v(xdut.xflash9.b3b)={vdd} v(xdut.xflash9.b4b)={vdd}
.ic v(xdut.xflash9.b5b)={vdd} v(xdut.xflash9.b6b)={vdd} v(xdut.xflash9.b7b)={vdd} v(xdut.xflash9.b8b)={vdd}
.ic v(d2_0)=0 v(d2_1)=0 v(d2_2)=0 v(d2_3)=0 v(d2_4)=0 v(d2_5)=0 v(d2_6)=0 v(d2_7)=0
.ic v(d2_8)=0 v(d2_9)=0 v(d2_10)=0 v(d2_11)=0 v(d2_12)=0 v(d2_13)=0 v(d2_14)=0 v(d2_15)=0
.ic v(xdut.xflash17.e1b)={vdd} v(xdut.xflash17.e2b)={vdd} v(xdut.xflash17.e3b)={vdd} v(xdut.xflash17.e4b)={vdd}
.ic v(xdut.xflash17.e5b)={vdd} v(xdut.xflash17.e6b)={vdd} v(xdut.xflash17.e7b)={vdd} v(xdut.xflash17.e8b)={vdd}
.ic v(xdut.xflash17.e9b)={vdd} v(xdut.xflash17.e10b)={vdd} v(xdut.xflash17.e11b)={vdd} v(xdut.xflash17.e12b)={vdd}
.ic v(xdut.xflash17.e13b)={vdd} v(xdut.xflash17.e14b)={vdd} v(xdut.xflash17.e15b)={vdd} v(xdut.xflash17.e16b)={vdd}

* The CMFB sense node holds its level as charge and has no DC path, so no operating point can set the
* output common mode: the operating point leaves it at a rail, and the refresh alone would take several
* cycles to bring it back. The bench therefore starts with tstart of phi1, during which this source
* moves charge onto the sense node until the output common mode is vcm. The common-mode loop holds the
* sense node at its balance point, so the charge moves the outputs through the sense and refresh
* capacitors (about 0.8 pF), a time constant of 0.3 us. At tstart it lets go, and the clock starts 20 ns
* later.
* It is zero in the operating point, so the operating point converges at every corner. The sense node
* starts at vdd - 0.51 V, near its balance point at every corner.
.ic v(xdut.xamp.cmc)={vdd-0.51}
bstart 0 xdut.xamp.cmc i = (time > 1n && time < {tstart}) ? 2.5u*(0.5*(v(resp) + v(resn)) - v(vcm)) : 0
