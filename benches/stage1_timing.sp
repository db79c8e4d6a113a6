stage1_timing: two whole-circuit cycles of the full-scale sine, for the run time
.include lib/stage1_cells.inc
.param tclk=500n tstart=1u tfirst={tstart+20n} tramp=200n refup=1 dstep=0 tdown=1 tup=2 tedge=1n
.param fin={5/(12*tclk)} ampl=0.5348 phase=17 vdc=0
.param rref=10 cref=100n
.include lib/stage1_sources.inc
vcal cal_src 0 0
vt1 t1_src 0 0
vt2 t2_src 0 0
vt3 t3_src 0 0
.save v(resp) v(resn)
.tran 5n {tfirst+2*tclk} uic
.param tread={tfirst+2*tclk-10n}
.meas tran residue_mv find par('1000*(v(resp)-v(resn))') at={tread}
.end
