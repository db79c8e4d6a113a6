cmp_decision: decision time of one strongarm at 1 mV, 10 uV and 1 uV of overdrive, at its flash9 loading
.include ../build/xschem/strongarm.spice

* Outermost flash9 threshold (-525 mV). Signal and reference gates are driven alike, so the trip point is
* at zero overdrive and 1 uV means 1 uV. Each test cycle follows a cycle at -1 mV that leaves outp low,
* so every test shows as a rising outp within the evaluation half of its cycle.
* The solver must resolve microvolts here. At reltol=1e-4 its own error is several uV and the 1 uV test
* goes either way, so this deck tightens the tolerances.
.option reltol=1e-7 vntol=1e-10 abstol=1e-15

.param tper=500n tstart=20n vth=-0.525
.param t1m={tstart + tper} t10u={tstart + 3*tper} t1u={tstart + 5*tper}
.csparam half={vdd/2} window={tper/2} t1m={t1m} t10u={t10u} t1u={t1u} tavg0={tstart} tavg1={tstart + 2*tper}

vsup vdd 0 {vdd}

* comparator clock, 2 MHz, 50% duty
vclk clk_s 0 pulse(0 {vdd} {tstart} 150p 150p {tper/2 - 150p} {tper})
rclk clk_s clk 50

* overdrive, stepped while the comparator is in reset
vod od 0 pwl(0 -1m {t1m - 100n} -1m {t1m - 99n} 1m {t10u - tper - 100n} 1m {t10u - tper - 99n} -1m
+ {t10u - 100n} -1m {t10u - 99n} 10u {t1u - tper - 100n} 10u {t1u - tper - 99n} -1m
+ {t1u - 100n} -1m {t1u - 99n} 1u)

* inputs and references, each through 50 Ohm onto 3 pF
binp inp_s 0 v={vcm} + ({vth} + v(od))/2
binn inn_s 0 v={vcm} - ({vth} + v(od))/2
vrefp refp_s 0 {vcm + vth/2}
vrefn refn_s 0 {vcm - vth/2}
rinp inp_s inp 50
rinn inn_s inn 50
rrefp refp_s refp 50
rrefn refn_s refn 50
cinp inp 0 3p
cinn inn 0 3p
crefp refp 0 3p
crefn refn 0 3p

* comparator (its output wiring is inside strongarm) and a commit-latch input
xcmp vdd 0 clk inp inn refp refn outp outn strongarm
xload vdd 0 outp load inv_2

.save v(clk) v(outp) v(xcmp.setn) i(vsup)
.tran 1n {tstart + 6*tper}

.control
run

* Time from clk rise to outp rising. outp still low when the clock falls means no decision, unless
* the latch set the other side.

let start = t1m
let stop = start + window - 1n
meas tran clk_1mv when v(clk)=$&half rise=1 td=$&start
meas tran outp_1mv find v(outp) at=$&stop
meas tran setn_1mv find v(xcmp.setn) at=$&stop
if outp_1mv gt half
  meas tran rise_1mv when v(outp)=$&half rise=1 td=$&start
  let t_1mv_ns = (rise_1mv - clk_1mv)*1e9
  print t_1mv_ns
else
  if setn_1mv gt half
    echo "t_1mv_ns = decided the wrong way"
  else
    echo "t_1mv_ns = not decided"
  end
end

let start = t10u
let stop = start + window - 1n
meas tran clk_10uv when v(clk)=$&half rise=1 td=$&start
meas tran outp_10uv find v(outp) at=$&stop
meas tran setn_10uv find v(xcmp.setn) at=$&stop
if outp_10uv gt half
  meas tran rise_10uv when v(outp)=$&half rise=1 td=$&start
  let t_10uv_ns = (rise_10uv - clk_10uv)*1e9
  print t_10uv_ns
else
  if setn_10uv gt half
    echo "t_10uv_ns = decided the wrong way"
  else
    echo "t_10uv_ns = not decided"
  end
end

let start = t1u
let stop = start + window - 1n
meas tran clk_1uv when v(clk)=$&half rise=1 td=$&start
meas tran outp_1uv find v(outp) at=$&stop
meas tran setn_1uv find v(xcmp.setn) at=$&stop
if outp_1uv gt half
  meas tran rise_1uv when v(outp)=$&half rise=1 td=$&start
  let t_1uv_ns = (rise_1uv - clk_1uv)*1e9
  print t_1uv_ns
else
  if setn_1uv gt half
    echo "t_1uv_ns = decided the wrong way"
  else
    echo "t_1uv_ns = not decided"
  end
end

* average supply current over the first two cycles
meas tran isup avg i(vsup) from=$&tavg0 to=$&tavg1
let i_supply_ua = -isup*1e6
print i_supply_ua
.endc
.end
