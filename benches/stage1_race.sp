stage1_race: calibration with the sequence bits toggling each cycle, their edges tedge after clk rise
.include lib/stage1_cells.inc

.param tclk=500n tstart=1u tfirst={tstart+20n} tramp=200n refup=1 dstep=0 tdown=1 tup=2 tedge=0
.param fin={5/(12*tclk)} ampl=0.5348 phase=17 vdc=0
.param rref=10 cref=100n
.include lib/stage1_sources.inc

* calibration throughout; S = -3, +3, -3, +3, -1, +1 after one warm-up cycle
vcal cal_src 0 {vdd}
vt1 t1_src 0 pwl(0 {vdd} {tfirst+1*tclk+tedge} {vdd} {tfirst+1*tclk+0.2n+tedge} 0 {tfirst+2*tclk+tedge} 0 {tfirst+2*tclk+0.2n+tedge} {vdd}
+ {tfirst+3*tclk+tedge} {vdd} {tfirst+3*tclk+0.2n+tedge} 0 {tfirst+4*tclk+tedge} 0 {tfirst+4*tclk+0.2n+tedge} {vdd}
+ {tfirst+5*tclk+tedge} {vdd} {tfirst+5*tclk+0.2n+tedge} {vdd} {tfirst+6*tclk+tedge} {vdd} {tfirst+6*tclk+0.2n+tedge} 0)
vt2 t2_src 0 pwl(0 {vdd} {tfirst+1*tclk+tedge} {vdd} {tfirst+1*tclk+0.2n+tedge} 0 {tfirst+2*tclk+tedge} 0 {tfirst+2*tclk+0.2n+tedge} {vdd}
+ {tfirst+3*tclk+tedge} {vdd} {tfirst+3*tclk+0.2n+tedge} 0 {tfirst+4*tclk+tedge} 0 {tfirst+4*tclk+0.2n+tedge} {vdd}
+ {tfirst+5*tclk+tedge} {vdd} {tfirst+5*tclk+0.2n+tedge} 0 {tfirst+6*tclk+tedge} 0 {tfirst+6*tclk+0.2n+tedge} {vdd})
vt3 t3_src 0 pwl(0 {vdd} {tfirst+1*tclk+tedge} {vdd} {tfirst+1*tclk+0.2n+tedge} 0 {tfirst+2*tclk+tedge} 0 {tfirst+2*tclk+0.2n+tedge} {vdd}
+ {tfirst+3*tclk+tedge} {vdd} {tfirst+3*tclk+0.2n+tedge} 0 {tfirst+4*tclk+tedge} 0 {tfirst+4*tclk+0.2n+tedge} {vdd}
+ {tfirst+5*tclk+tedge} {vdd} {tfirst+5*tclk+0.2n+tedge} 0 {tfirst+6*tclk+tedge} 0 {tfirst+6*tclk+0.2n+tedge} {vdd})

.save v(vinp_src) v(vinn_src) v(xdut.phi1e) v(phi2e) v(cal) v(t1) v(t2) v(t3) v(resp) v(resn)
+ v(d1_0) v(d1_1) v(d1_2) v(d1_3) v(d1_4) v(d1_5) v(d1_6) v(d1_7)
+ v(d2_0) v(d2_1) v(d2_2) v(d2_3) v(d2_4) v(d2_5) v(d2_6) v(d2_7)
+ v(d2_8) v(d2_9) v(d2_10) v(d2_11) v(d2_12) v(d2_13) v(d2_14) v(d2_15)
.tran 5n {tfirst+7.24*tclk} uic

.control
run
let vin = v(vinp_src) - v(vinn_src)
set wr_singlescale
set wr_vecnames
wrdata stage1.dat vin v(xdut.phi1e) v(phi2e) v(cal) v(t1) v(t2) v(t3) v(resp) v(resn) v(d1_0) v(d1_1) v(d1_2) v(d1_3) v(d1_4) v(d1_5) v(d1_6) v(d1_7) v(d2_0) v(d2_1) v(d2_2) v(d2_3) v(d2_4) v(d2_5) v(d2_6) v(d2_7) v(d2_8) v(d2_9) v(d2_10) v(d2_11) v(d2_12) v(d2_13) v(d2_14) v(d2_15)
.endc
.end
