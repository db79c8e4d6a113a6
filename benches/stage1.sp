stage1: whole stage on transistors, 12 normal cycles of a -1 dBFS near-Nyquist sine, then 4 calibration cycles
.include lib/stage1_cells.inc

* 5 cycles of the input in 12 samples; 0.5348 V is -1 dBFS of 0.6 V peak
.param tclk=500n tstart=1u tfirst={tstart+20n} tramp=200n refup=1 dstep=0 tdown=1 tup=2 tedge=1n warmup=4 normal=12
.param fin={5/(12*tclk)} ampl=0.5348 phase=17 vdc=0
.param rref=10 cref=100n
.include lib/stage1_sources.inc

* four warm-up cycles after the power-up, then the normal samples and 4 calibration cycles with S = -3, -1, +1, +3
vcal cal_src 0 pwl(0 0 {tfirst+(warmup+normal)*tclk+tedge} 0 {tfirst+(warmup+normal)*tclk+tedge+0.2n} {vdd})
vt1 t1_src 0 pwl(0 0 {tfirst+(warmup+normal+2)*tclk+tedge} 0 {tfirst+(warmup+normal+2)*tclk+tedge+0.2n} {vdd})
vt2 t2_src 0 pwl(0 0 {tfirst+(warmup+normal+1)*tclk+tedge} 0 {tfirst+(warmup+normal+1)*tclk+tedge+0.2n} {vdd}
+ {tfirst+(warmup+normal+2)*tclk+tedge} {vdd} {tfirst+(warmup+normal+2)*tclk+tedge+0.2n} 0
+ {tfirst+(warmup+normal+3)*tclk+tedge} 0 {tfirst+(warmup+normal+3)*tclk+tedge+0.2n} {vdd})
vt3 t3_src 0 pwl(0 0 {tfirst+(warmup+normal+2)*tclk+tedge} 0 {tfirst+(warmup+normal+2)*tclk+tedge+0.2n} {vdd})

.save v(vinp_src) v(vinn_src) v(xdut.botp) v(xdut.botn) v(xdut.sump) v(xdut.sumn) v(xdut.phi1e) v(phi2e) v(resp) v(resn) v(cal) v(t1) v(t2) v(t3)
+ v(d1_0) v(d1_1) v(d1_2) v(d1_3) v(d1_4) v(d1_5) v(d1_6) v(d1_7)
+ v(d2_0) v(d2_1) v(d2_2) v(d2_3) v(d2_4) v(d2_5) v(d2_6) v(d2_7)
+ v(d2_8) v(d2_9) v(d2_10) v(d2_11) v(d2_12) v(d2_13) v(d2_14) v(d2_15)
+ v(vdd_src) v(vrefp_src) v(vrefn_src) v(vcm_src) i(vvdd) i(vvrefp) i(vvrefn) i(vvcm)
.param tstop={tfirst+(warmup+normal+4.24)*tclk} power_from={tfirst+warmup*tclk} power_to={tfirst+(warmup+normal)*tclk}
.csparam power_from={power_from} power_to={power_to}

* KLU factorises this matrix in about half the time of the default solver at fast
.option klu
.tran 5n {tstop} uic

.control
run

* power over the 12 normal cycles, supply and references
let power = -(v(vdd_src)*i(vvdd) + v(vrefp_src)*i(vvrefp) + v(vrefn_src)*i(vvrefn) + v(vcm_src)*i(vvcm))
meas tran power_w avg power from=$&power_from to=$&power_to
let power_mw = power_w*1e3
print power_mw

* codes, sampling instants and both plates of Cs for the recombination and the agreement
let vin = v(vinp_src) - v(vinn_src)
set wr_singlescale
set wr_vecnames
wrdata stage1.dat vin v(xdut.botp) v(xdut.botn) v(xdut.sump) v(xdut.sumn) v(xdut.phi1e) v(phi2e) v(resp) v(resn) v(cal) v(t1) v(t2) v(t3) v(d1_0) v(d1_1) v(d1_2) v(d1_3) v(d1_4) v(d1_5) v(d1_6) v(d1_7) v(d2_0) v(d2_1) v(d2_2) v(d2_3) v(d2_4) v(d2_5) v(d2_6) v(d2_7) v(d2_8) v(d2_9) v(d2_10) v(d2_11) v(d2_12) v(d2_13) v(d2_14) v(d2_15)
.endc
.end
