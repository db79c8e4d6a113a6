* ra: residue transfer for the model, 13 levels over +-0.75 delta at 2 MS/s
.include ../build/xschem/ra.spice
.include ../build/xschem/strongarm.spice
.include ../build/xschem/ref_ladder.spice
.include ../spice/flash17.sp
.include lib/stage2_load.sp

* input: ten cycles at zero from power-up (the source waits 3 us, then holds zero four cycles), then one level
* a cycle, stepped early in phi1
vx x 0 pwl(
+ 0 0.0000 519.8n 0.00000 520n 0.00000 1019.8n 0.00000 1020n 0.00000 1519.8n 0.00000
+ 1520n 0.00000 2019.8n 0.00000 2020n -0.11250 2519.8n -0.11250 2520n -0.09375 3019.8n -0.09375
+ 3020n -0.07500 3519.8n -0.07500 3520n -0.05625 4019.8n -0.05625 4020n -0.03750 4519.8n -0.03750
+ 4520n -0.01875 5019.8n -0.01875 5020n 0.00000 5519.8n 0.00000 5520n 0.01875 6019.8n 0.01875
+ 6020n 0.03750 6519.8n 0.03750 6520n 0.05625 7019.8n 0.05625 7020n 0.07500 7519.8n 0.07500
+ 7520n 0.09375 8019.8n 0.09375 8020n 0.11250) td=3u
.include lib/ra_transfer.inc

* step limit and tolerance as in ra_linearity
.option reltol=1e-5 klu
.tran 0.5n 11505n 0 2n uic
.save v(resp) v(resn) v(vdd) v(tempc) v(rtest)

.control
run
let out = v(resp) - v(resn)
let xin = vector(13)
let res = vector(13)
* residue where phi2e falls; the sentinel shows a failed measure
let failed = 0
let k = 0
while k < 13
  let xin[k] = (k - 6)*0.01875
  let at = (k + 11)*500e-9 + 0.5e-9
  let r = 1e3
  meas tran r find out at=$&at
  if r > 100
    let failed = failed + 1
  else
    let res[k] = r
  end
  let k = k + 1
end

* conditions the run took, checked by the model bench
let bench_temp = v(tempc)[0]
let bench_vdd = v(vdd)[length(v(vdd)) - 1]
let bench_rppd = v(rtest)[length(v(rtest)) - 1]/1e-6
print bench_temp bench_vdd bench_rppd

if failed = 0
  set numdgt = 10
  setplot new
  let residue = tran1.res
  let x = tran1.xin
  setscale x
  wrdata model_transfer.txt residue
else
  echo model_transfer: $&failed residue readings failed
end
.endc
.end
