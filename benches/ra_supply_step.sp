* ra: output common mode through a 10% supply step, clocked with its loads
.include ../build/xschem/ra.spice
.include ../build/xschem/strongarm.spice
.include ../build/xschem/ref_ladder.spice
.include ../spice/flash17.sp
.include lib/stage2_load.sp

* ten cycles to settle, then down by 10% over 1 us, four cycles low, back up over 1 us, five cycles
.param step_at = 5u
.param low_for = 2u
.param after = 2.5u
vdd vdd 0 pwl(0 {vdd} {step_at} {vdd} {step_at + 1u} {0.9*vdd} {step_at + 1u + low_for} {0.9*vdd}
+ {step_at + 2u + low_for} {vdd})

* references from outside the stage, held
vrefp refp_src 0 {vrefp}
rrefp refp_src vrefp 20
crefp vrefp 0 1n
vrefn refn_src 0 {vrefn}
rrefn refn_src vrefn 20
crefn vrefn 0 1n
vcm cm_src 0 {vcm}
rcm cm_src vcm 20
ccm vcm 0 1n

* input at the amplifier +-0.1 V in turn, moved early in phi1, so the residue swings by +-0.4 V
vx x 0 pulse(-0.1 0.1 20n 200p 200p 499.8n 1000n)
binp inp_src 0 v = {vcm} + 0.5*v(x)
binn inn_src 0 v = {vcm} - 0.5*v(x)
rinp inp_src inp 100
rinn inn_src inn 100

.include lib/ra_clocked.inc

* The run opens in phi1 from its operating point, with no initial condition on the CMFB.
.param samples = {floor((step_at + 2u + low_for + after)/500n + 1e-6) + 1}
.csparam samples = {samples}
.csparam step_at = {step_at}
.option klu
.tran 100n {(samples - 1)*500n + 2n}
.save v(resp) v(resn) v(vcm) v(vdd)

.control
run
let outcm = 0.5*(v(resp) + v(resn)) - v(vcm)
let out = v(resp) - v(resn)
let failed = 0
let before = 0
let during = 0
let k = 0
while k < samples
  let at = k*500e-9 + 0.5e-9
  let cm_at = 1e3
  meas tran cm_at find outcm at=$&at
  let out_at = 1e3
  meas tran out_at find out at=$&at
  if cm_at > 100 | out_at > 100
    let failed = failed + 1
  else
    let cm_mv = 1e3*cm_at
    let out_mv = 1e3*out_at
    echo cycle $&k output common mode $&cm_mv mV from vcm, residue $&out_mv mV
    if at < step_at
      if at > step_at - 1e-6 & abs(cm_at) > before
        let before = abs(cm_at)
      end
    else
      if abs(cm_at) > during
        let during = abs(cm_at)
      end
    end
  end
  let k = k + 1
end
if failed > 0
  echo ra_supply_step: $&failed readings failed
else
  let before_mv = 1e3*before
  echo the two cycles before the step: largest output common-mode error $&before_mv mV
  let cm_error_mv = 1e3*during
  print cm_error_mv
end
.endc
.end
