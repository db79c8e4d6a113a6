* ra: residue transfer at 2 MS/s over +-0.75 delta at the amplifier input
.include ../build/xschem/ra.spice
.include ../build/xschem/strongarm.spice
.include ../build/xschem/ref_ladder.spice
.include ../spice/flash17.sp
.include lib/stage2_load.sp

* input: ten cycles at zero from power-up (the source waits 2 us, then holds zero six cycles), then one level
* a cycle, stepped early in phi1
vx x 0 pwl(
+ 0 0.0000 519.8n 0.0000 520n 0.0000 1019.8n 0.0000 1020n 0.0000 1519.8n 0.0000 1520n 0.0000
+ 2019.8n 0.0000 2020n 0.0000 2519.8n 0.0000 2520n 0.0000 3019.8n 0.0000 3020n -0.1125
+ 3519.8n -0.1125 3520n -0.1050 4019.8n -0.1050 4020n -0.0975 4519.8n -0.0975 4520n -0.0900
+ 5019.8n -0.0900 5020n -0.0825 5519.8n -0.0825 5520n -0.0750 6019.8n -0.0750 6020n -0.0675
+ 6519.8n -0.0675 6520n -0.0600 7019.8n -0.0600 7020n -0.0525 7519.8n -0.0525 7520n -0.0450
+ 8019.8n -0.0450 8020n -0.0375 8519.8n -0.0375 8520n -0.0300 9019.8n -0.0300 9020n -0.0225
+ 9519.8n -0.0225 9520n -0.0150 10019.8n -0.0150 10020n -0.0075 10519.8n -0.0075 10520n 0.0000
+ 11019.8n 0.0000 11020n 0.0075 11519.8n 0.0075 11520n 0.0150 12019.8n 0.0150 12020n 0.0225
+ 12519.8n 0.0225 12520n 0.0300 13019.8n 0.0300 13020n 0.0375 13519.8n 0.0375 13520n 0.0450
+ 14019.8n 0.0450 14020n 0.0525 14519.8n 0.0525 14520n 0.0600 15019.8n 0.0600 15020n 0.0675
+ 15519.8n 0.0675 15520n 0.0750 16019.8n 0.0750 16020n 0.0825 16519.8n 0.0825 16520n 0.0900
+ 17019.8n 0.0900 17020n 0.0975 17519.8n 0.0975 17520n 0.1050 18019.8n 0.1050 18020n 0.1125) td=2u
.include lib/ra_transfer.inc

.csparam vcm_level = {vcm}
* A 2 ns step limit at reltol 1e-5 keeps the residues within 0.7 uV of a 0.5 ns run at the same
* tolerance, in about 55% of its time. The project-wide reltol of 1e-4 leaves them up to 8 uV off.
.option reltol=1e-5 klu
.tran 0.5n 20505n 0 2n uic
.save v(resp) v(resn)

.control
run
let out = v(resp) - v(resn)
let xin = vector(31)
let res = vector(31)
let outcm = 0.5*(v(resp) + v(resn))
* residue and output common mode where phi2e falls, 0.5 ns after clk rises; the sentinel shows a failed measure
let failed = 0
let cm_error = 0
let k = 0
while k < 31
  let xin[k] = (k - 15)*0.0075
  let at = (k + 11)*500e-9 + 0.5e-9
  let r = 1e3
  meas tran r find out at=$&at
  if r > 100
    let failed = failed + 1
  else
    let res[k] = r
  end
  let c = 1e3
  meas tran c find outcm at=$&at
  if c > 100
    let failed = failed + 1
  else
    if abs(c - vcm_level) > cm_error
      let cm_error = abs(c - vcm_level)
    end
  end
  let k = k + 1
end
if failed = 0
  set numdgt = 10
  setplot new
  let residue = tran1.res
  let x = tran1.xin
  setscale x
  wrdata ra_linearity.txt residue
  setplot tran1
  let cm_error_mv = 1e3*cm_error
  print cm_error_mv
else
  echo ra_linearity: $&failed residue or common-mode readings failed
end
.endc
.end
