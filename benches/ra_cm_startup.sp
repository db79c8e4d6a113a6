* ra: common-mode start-up with its loads, clocked from a supply ramp, every node from zero
.include ../build/xschem/ra.spice
.include ../build/xschem/strongarm.spice
.include ../build/xschem/ref_ladder.spice
.include ../spice/flash17.sp
.include lib/stage2_load.sp

* supply, vcm and references ramp together from zero over ramp_us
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

* input held at zero
rinp vcm inp 100
rinn vcm inn 100

.include lib/ra_clocked.inc

* samples at the phi2e falls, from the first one after the supply reaches 90% until 10 us after the ramp
.param first_sample = {ceil((0.9*ramp_us*1u - 0.5n)/500n)}
.param last_sample = {floor((ramp_us*1u + 10u)/500n + 1e-6)}
.csparam first_sample = {first_sample}
.csparam samples = {last_sample - first_sample + 1}
.option klu
.tran 100n {last_sample*500n + 2n} uic
.save v(resp) v(resn) v(vcm)

.control
run
let outcm = 0.5*(v(resp) + v(resn)) - v(vcm)
let cm = vector(samples)
let failed = 0
let k = 0
while k < samples
  let at = (first_sample + k)*500e-9 + 0.5e-9
  let cm_at = 1e3
  meas tran cm_at find outcm at=$&at
  if cm_at > 100
    let failed = failed + 1
  else
    let cm[k] = cm_at
  end
  let k = k + 1
end
if failed > 0
  echo ra_cm_startup: $&failed common-mode readings failed
else
  let last = -1
  let k = 0
  while k < samples
    let cm_mv = 1e3*cm[k]
    echo cycle $&k output common mode $&cm_mv mV from vcm
    if abs(cm[k]) > 5e-3
      let last = k
    end
    let k = k + 1
  end
  let cm_end_mv = 1e3*cm[samples - 1]
  print cm_end_mv
  * the figure needs six cycles inside 5 mV after the last one outside
  if last + 1 <= samples - 6
    let cycles = last + 1
    print cycles
  else
    echo ra_cm_startup: the output common mode is not within 5 mV of vcm for the last six cycles of the run
  end
end
.endc
.end
