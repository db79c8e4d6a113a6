cmp_offset17: trip points of the outermost (e1) and a centre (e8) flash17 comparator, fed from the ladder
.include ../build/xschem/strongarm.spice
.include ../build/xschem/ref_ladder.spice
.include ../spice/flash17.sp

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
bxo 0 xo i={cstate*step1/(wpulse + wedge)} * pow(0.5, floor((time - tstart)/(2*tper))) * v(wo) * (v(e1) > vdd/2 ? -1 : 1)
bxc 0 xc i={cstate*step1/(wpulse + wedge)} * pow(0.5, floor((time - tstart - tper)/(2*tper))) * v(wc) * (v(e8) > vdd/2 ? -1 : 1)

* differential input, 50 Ohm a side onto 3 pF, as in cmp_offset so that the comparators compare alike
bvd vd 0 v=(1 - v(sel))*(-0.5625 + v(xo)) + v(sel)*(-0.0375 + v(xc))
binp inp_s 0 v={vcm} + v(vd)/2
binn inn_s 0 v={vcm} - v(vd)/2
rinp inp_s inp 50
rinn inn_s inn 50
cinp inp 0 3p
cinn inn 0 3p

* ladder and flash, each output into a logic input
xladder vrefp vrefn 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 ref_ladder
xflash vdd 0 inp inn clk tap1 tap3 tap5 tap7 tap9 tap11 tap13 tap15 tap17 tap19 tap21 tap23 tap25 tap27 tap29 tap31
+ e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 flash17
xl1 vdd 0 e1 l1 inv_2
xl2 vdd 0 e2 l2 inv_2
xl3 vdd 0 e3 l3 inv_2
xl4 vdd 0 e4 l4 inv_2
xl5 vdd 0 e5 l5 inv_2
xl6 vdd 0 e6 l6 inv_2
xl7 vdd 0 e7 l7 inv_2
xl8 vdd 0 e8 l8 inv_2
xl9 vdd 0 e9 l9 inv_2
xl10 vdd 0 e10 l10 inv_2
xl11 vdd 0 e11 l11 inv_2
xl12 vdd 0 e12 l12 inv_2
xl13 vdd 0 e13 l13 inv_2
xl14 vdd 0 e14 l14 inv_2
xl15 vdd 0 e15 l15 inv_2
xl16 vdd 0 e16 l16 inv_2

.save v(xo) v(xc) v(e1) v(e8)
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
