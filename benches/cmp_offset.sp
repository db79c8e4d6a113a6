cmp_offset: trip points of the outermost (b1) and a centre (b4) flash9 comparator, fed from the ladder
.include ../build/xschem/strongarm.spice
.include ../build/xschem/ref_ladder.spice
.include ../spice/flash9.sp

* Two successive-approximation searches share the input, outer on even cycles and centre on odd ones.
* Each holds its offset estimate on a bench capacitor and steps it after every decision of its comparator,
* so after 8 decisions the trip point lies within 0.16 mV of the estimate, over a range of +-40 mV.
.param tper=250n tstart=50n steps=8 step1=20m
.param cstate=1p wpulse=8n wedge=1n
.param tend={tstart + 2*steps*tper + 20n}
.csparam tend={tend} step1={step1}

* supply and references
vsup vdd 0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
vrefn_src vrefn_s 0 {vrefn}
rrefp vrefp_s vrefp 20
rrefn vrefn_s vrefn 20
crefp vrefp 0 100n
crefn vrefn 0 100n

* Comparator clock at 4 MHz, 50% duty, to keep the run at 4 us. At 2 MHz the trip points moved by
* less than 1 mV (the ladder has longer to settle).
vclk clk_s 0 pulse(0 {vdd} {tstart} 150p 150p {tper/2 - 150p} {tper})
rclk clk_s clk 50

* search state and step pulses
cxo xo 0 {cstate}
cxc xc 0 {cstate}
* 1 TOhm only gives the state nodes a DC path for the operating point
rxo xo 0 1e12
rxc xc 0 1e12
vwo wo 0 pulse(0 1 {tstart + 0.55*tper} {wedge} {wedge} {wpulse} {2*tper})
vwc wc 0 pulse(0 1 {tstart + 1.55*tper} {wedge} {wedge} {wpulse} {2*tper})
vsel sel 0 pulse(0 1 {tstart + 0.6*tper} 1n 1n {tper - 1n} {2*tper})
bxo 0 xo i={cstate*step1/(wpulse + wedge)} * pow(0.5, floor((time - tstart)/(2*tper))) * v(wo) * (v(b1) > vdd/2 ? -1 : 1)
bxc 0 xc i={cstate*step1/(wpulse + wedge)} * pow(0.5, floor((time - tstart - tper)/(2*tper))) * v(wc) * (v(b4) > vdd/2 ? -1 : 1)

* differential input, 50 Ohm a side, with the sampling capacitors that hang on the input nets
bvd vd 0 v=(1 - v(sel))*(-0.525 + v(xo)) + v(sel)*(-0.075 + v(xc))
binp inp_s 0 v={vcm} + v(vd)/2
binn inn_s 0 v={vcm} - v(vd)/2
rinp inp_s inp 50
rinn inn_s inn 50
cinp inp 0 3p
cinn inn 0 3p

* ladder and flash, each output into a commit-latch input
xladder vrefp vrefn 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 ref_ladder
xflash vdd 0 inp inn clk tap2 tap6 tap10 tap14 tap18 tap22 tap26 tap30 b1 b2 b3 b4 b5 b6 b7 b8 flash9
xl1 vdd 0 b1 l1 inv_2
xl2 vdd 0 b2 l2 inv_2
xl3 vdd 0 b3 l3 inv_2
xl4 vdd 0 b4 l4 inv_2
xl5 vdd 0 b5 l5 inv_2
xl6 vdd 0 b6 l6 inv_2
xl7 vdd 0 b7 l7 inv_2
xl8 vdd 0 b8 l8 inv_2

.save v(xo) v(xc) v(b1) v(b4)
.tran 5n {tend}

.control
run
meas tran xo_end find v(xo) at=$&tend
meas tran xc_end find v(xc) at=$&tend

* a search that never turned back has left its range and gives no figure
let range = 0.999*2*step1
if abs(xo_end) < range
  let offset_mv = xo_end*1e3
  print offset_mv
end
if abs(xc_end) < range
  let offset_centre_mv = xc_end*1e3
  print offset_centre_mv
end
.endc
.end
