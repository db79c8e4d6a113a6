* ra: bias start-up on a supply ramp from zero
.include ../build/xschem/ra.spice
.include ../build/xschem/strongarm.spice
.include ../build/xschem/ref_ladder.spice
.include ../spice/flash17.sp
.include lib/stage2_load.sp

* supply and vcm ramp together from zero over ramp_us
vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
vcm cm_src 0 pwl(0 0 {ramp_us*1u} {vcm})
rcm cm_src vcm 20
ccm vcm 0 1n
vrefp refp_src 0 pwl(0 0 {ramp_us*1u} {vrefp})
rrefp refp_src vrefp 20
crefp vrefp 0 1n
vrefn refn_src 0 pwl(0 0 {ramp_us*1u} {vrefn})
rrefn refn_src vrefn 20
crefn vrefn 0 1n

* held idle in phi1, phases following the supply. In a static phi2 the summing nodes would
* float up with vcm and keep the input pair off, which no clocked cycle allows.
rphi1 phi1 vdd 100
rphi1b phi1b 0 100
rphi1e phi1e vdd 100
rphi1eb phi1eb 0 100
rphi2 phi2 0 100
rphi2b phi2b vdd 100

x1 vdd 0 vcm sump sumn resp resn resp resn phi1 phi1b phi1e phi1eb phi2 phi2b ra

* summing-node and output loads
xcsp sump vcm cap_cmim w=63.2u l=63.2u m=1
xcsn sumn vcm cap_cmim w=63.2u l=63.2u m=1
cwsp sump 0 300f
cwsn sumn 0 300f
xs2 vdd 0 vcm resp resn phi1 phi1b phi2 phi2b stage2_load

* flash17 on the outputs. Its clock is high outside phi2e, so in a static phi1 it sits high with the
* supply and the comparators hold a decision.
rc17 c17 vdd 100
xladder vrefp vrefn 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 ref_ladder
xflash17 vdd 0 resp resn c17 tap1 tap3 tap5 tap7 tap9 tap11 tap13 tap15 tap17 tap19 tap21 tap23 tap25 tap27 tap29 tap31
+ e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 flash17

* ramp time for the measurement, in microseconds
vramp ramp 0 {ramp_us}

* The bias current is read across the core resistor of the bias cell. A copy of that rppd
* carrying 1 uA gives its value at this corner.
iref 0 rref 1u
xrref rref 0 0 rppd w=0.5u l=23u b=0 m=1

.tran 10n {ramp_us*1u + 20u} 0 {max(20n, ramp_us*0.1n)} uic
.save v(x1.xbias.sr) v(ramp) v(rref)

.control
run
let rcore = v(rref)[length(time)-1]/1e-6
let iabs = v(x1.xbias.sr)/rcore
let ramp = v(ramp)[0]*1e-6
let tend = ramp + 20e-6
let tfrom = tend - 2e-6
let t90 = 0.9*ramp
let ifinal = -1
meas tran ifinal avg iabs from=$&tfrom to=$&tend
if ifinal > 0
  * last sample outside the 5% band, then the longest time step after it
  let tmax = 20e-9
  if ramp*1e-4 > tmax
    let tmax = ramp*1e-4
  end
  let outside = abs(iabs - ifinal) gt 0.05*ifinal
  let tsettle = vecmax(time*outside) + tmax
  let start_us = (tsettle - t90)*1e6
  if start_us < 0
    let start_us = 0
  end
  let ibias_ua = ifinal*1e6
  print start_us ibias_ua
else
  echo ra_startup: no bias current at the end
end
.endc
.end
