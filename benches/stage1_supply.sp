stage1_supply: the supply stepped down by 10% over 1 us and back while the stage converts the sine
.include lib/stage1_cells.inc

* 4 warm-up cycles, then 16 normal samples: the step down starts 3 us after the first sample and the step up
* 3 us later, each over 1 us, so four samples precede, six fall in and around the low supply and six follow.
.param tclk=500n tstart=1u tfirst={tstart+20n} tramp=200n refup=1 dstep=0.1 tedge=1n warmup=4
.param tdown={tfirst+(warmup+6)*tclk} tup={tdown+3u}
.param fin={5/(12*tclk)} ampl=0.5348 phase=17 vdc=0
.param rref=10 cref=100n
.include lib/stage1_sources.inc
vcal cal_src 0 0
vt1 t1_src 0 0
vt2 t2_src 0 0
vt3 t3_src 0 0

.save v(vinp_src) v(vinn_src) v(xdut.phi1e) v(cal) v(t1) v(t2) v(t3) v(resp) v(resn) v(vdd)
+ v(d1_0) v(d1_1) v(d1_2) v(d1_3) v(d1_4) v(d1_5) v(d1_6) v(d1_7)
+ v(d2_0) v(d2_1) v(d2_2) v(d2_3) v(d2_4) v(d2_5) v(d2_6) v(d2_7)
+ v(d2_8) v(d2_9) v(d2_10) v(d2_11) v(d2_12) v(d2_13) v(d2_14) v(d2_15)
.option klu
.tran 5n {tfirst+(warmup+16.3)*tclk} uic

.control
run
let vin = v(vinp_src) - v(vinn_src)
let outcm = 0.5*(v(resp) + v(resn))
set wr_singlescale
set wr_vecnames
wrdata stage1.dat vin v(xdut.phi1e) v(cal) v(t1) v(t2) v(t3) v(d1_0) v(d1_1) v(d1_2) v(d1_3) v(d1_4) v(d1_5) v(d1_6) v(d1_7) v(d2_0) v(d2_1) v(d2_2) v(d2_3) v(d2_4) v(d2_5) v(d2_6) v(d2_7) v(d2_8) v(d2_9) v(d2_10) v(d2_11) v(d2_12) v(d2_13) v(d2_14) v(d2_15)
wrdata stage1_outcm.txt outcm v(vdd)
.endc
.end
