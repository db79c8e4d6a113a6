stage1_metastable: DC input on a flash9 threshold, so that its comparator may still be undecided at phi2
.include lib/stage1_cells.inc

* vdc = 75 mV is the threshold of b5; one warm-up cycle, then four samples
.param tclk=500n tstart=1u tfirst={tstart+20n} tramp=200n refup=1 dstep=0 tdown=1 tup=2 tedge=1n
.param fin={5/(12*tclk)} ampl=0 phase=0 vdc=75m
.param rref=10 cref=100n
.include lib/stage1_sources.inc
vcal cal_src 0 0
vt1 t1_src 0 0
vt2 t2_src 0 0
vt3 t3_src 0 0

.save v(vinp_src) v(vinn_src) v(xdut.phi1e) v(cal) v(t1) v(t2) v(t3)
+ v(d1_0) v(d1_1) v(d1_2) v(d1_3) v(d1_4) v(d1_5) v(d1_6) v(d1_7)
+ v(d2_0) v(d2_1) v(d2_2) v(d2_3) v(d2_4) v(d2_5) v(d2_6) v(d2_7)
+ v(d2_8) v(d2_9) v(d2_10) v(d2_11) v(d2_12) v(d2_13) v(d2_14) v(d2_15)
.tran 5n {tfirst+5.24*tclk} uic

.control
run
let vin = v(vinp_src) - v(vinn_src)
set wr_singlescale
set wr_vecnames
wrdata stage1.dat vin v(xdut.phi1e) v(cal) v(t1) v(t2) v(t3) v(d1_0) v(d1_1) v(d1_2) v(d1_3) v(d1_4) v(d1_5) v(d1_6) v(d1_7) v(d2_0) v(d2_1) v(d2_2) v(d2_3) v(d2_4) v(d2_5) v(d2_6) v(d2_7) v(d2_8) v(d2_9) v(d2_10) v(d2_11) v(d2_12) v(d2_13) v(d2_14) v(d2_15)
.endc
.end
