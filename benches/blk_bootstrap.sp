* bootstrap_switch: tracking error onto Cs, device voltages and power
.include ../build/xschem/clockgen.spice
.include ../build/xschem/bootstrap_switch.spice
.include ../build/xschem/sample_caps.spice

.param fin=984.375k amp=0.267

* supplies and references
vdd vdd 0 {vdd}
vddbs vddbs 0 {vdd}
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 20
cvcm vcm 0 100p
vvres res_src 0 0.4
rvres res_src res 20
cvres res 0 100p

* clock and input, -1 dBFS near Nyquist
vclk clk_src 0 pulse(0 {vdd} 10n 150p 150p 249.85n 500n)
rclk clk_src clk 100
vcal cal 0 0
vinp src_p 0 sin({vcm} {amp} {fin} 0 0 0)
vinn src_n 0 sin({vcm} {-amp} {fin} 0 0 0)
rinp src_p inp 50
rinn src_n inn 50

xclk vdd 0 clk cal phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb phis phisb phicm phicmb c9 c17 clockgen
xbsp vddbs 0 phis phisb inp botp bootstrap_switch
xbsn vddbs 0 phis phisb inn botn bootstrap_switch
xcs vdd 0 botp botn topp topn vcm phicm phicmb sample_caps

* summing nodes reset in phi1 and held in phi2, as by ra and its loop
* These are wide so that the switch under test sets the track and settling times.
xrnp topp phi1e res 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xrpp topp phi1eb res vdd sg13_lv_pmos w=40u l=0.13u ng=8 m=1
xrnn topn phi1e res 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xrpn topn phi1eb res vdd sg13_lv_pmos w=40u l=0.13u ng=8 m=1
xanp topp phi2 res 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xapp topp phi2b res vdd sg13_lv_pmos w=40u l=0.13u ng=8 m=1
xann topn phi2 res 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xapn topn phi2b res vdd sg13_lv_pmos w=40u l=0.13u ng=8 m=1

.csparam vsupply={vdd}
.csparam fsig={fin}
.csparam asig={amp}
.tran 0.2n 9.52u
.save v(clk) v(phi1e) v(phi2) v(vcm) v(topp) v(topn) v(inp) v(inn) v(botp) v(botn) i(vddbs)
+ v(xbsp.gate) v(xbsp.top) v(xbsp.bot) v(xbsp.pgate) v(xbsp.casc) v(src_p)

.control
run
let failed = 0

* differences probed below
let d_gate_bot = v(xbsp.gate) - v(xbsp.bot)
let d_gate_botp = v(xbsp.gate) - v(botp)
let d_gate_casc = v(xbsp.gate) - v(xbsp.casc)
let d_gate_inp = v(xbsp.gate) - v(inp)
let d_gate_pgate = v(xbsp.gate) - v(xbsp.pgate)
let d_inn_botn = v(inn) - v(botn)
let d_inp_botp = v(inp) - v(botp)
let d_held = v(botp) - v(topp) - v(botn) + v(topn)
let d_top_bot = v(xbsp.top) - v(xbsp.bot)
let d_top_gate = v(xbsp.top) - v(xbsp.gate)
let d_top_pgate = v(xbsp.top) - v(xbsp.pgate)
let half = vsupply/2
let nsamp = 16
let err_d = vector(nsamp)
let err_p = vector(nsamp)
let slope = vector(nsamp)
let vlev = vector(nsamp)
let held = vector(nsamp)
let given = vector(nsamp)

* switch drop just ahead of each sampling edge, clear of the reset switch kick
let k = 0
while k < nsamp
  let td = 10n + 250n + (k + 2)*500n - 1n
  let ts = -1
  meas tran ts when v(phi1e)=half fall=1 td=$&td
  if ts < 0
    let failed = failed + 1
  end
  let ts = ts - 0.5n
  let ep = -999
  let en = -999
  meas tran ep find d_inp_botp at=$&ts
  meas tran en find d_inn_botn at=$&ts
  let lev = -999
  meas tran lev find v(inp) at=$&ts
  let vc = -999
  meas tran vc find d_held at=$&ts
  if vc = -999
    let failed = failed + 1
  end
  let held[k] = vc
  let given[k] = 2*asig*sin(2*pi*fsig*ts)
  if lev = -999
    let failed = failed + 1
  end
  if ep = -999
    let failed = failed + 1
  end
  if en = -999
    let failed = failed + 1
  end
  let err_d[k] = ep - en
  let err_p[k] = ep
  let vlev[k] = lev
  let slope[k] = 2*asig*2*pi*fsig*cos(2*pi*fsig*ts)
  let k = k + 1
end

* fixed lag removed, the rest is tracking error
let lag = mean(err_d*slope)/mean(slope*slope)
let resid = err_d - lag*slope
let lag_p = mean(err_p*slope/2)/mean(slope*slope/4)
let resid_p = err_p - lag_p*slope/2

* voltage held across Cs against the source, with the whole network's lag and offset removed
let miss = given - held
let miss = miss - mean(miss)
let lag_all = mean(miss*slope)/mean(slope*slope)
let resid_all = miss - lag_all*slope

* device voltages
foreach m vgs_switch vgd_switch vboost vsg_top vds_top vds_cascode vgs_follow vgs_keep vgate_max vgs_on ibs
  let $m = -999
end
meas tran vgs_switch max d_gate_inp from=1u to=9.5u
meas tran vgd_switch max d_gate_botp from=1u to=9.5u
meas tran vboost max d_top_bot from=1u to=9.5u
meas tran vsg_top max d_top_pgate from=1u to=9.5u
meas tran vds_top max d_top_gate from=1u to=9.5u
meas tran vds_cascode max d_gate_casc from=1u to=9.5u
meas tran vgs_follow max d_gate_bot from=1u to=9.5u
meas tran vgs_keep max d_gate_pgate from=1u to=9.5u
meas tran vgate_max max v(xbsp.gate) from=1u to=9.5u
meas tran vgs_on min d_gate_inp from=1.03u to=1.255u
meas tran ibs avg i(vddbs) from=1.01u to=9.01u


* bottom plates settle to vcm in phi2, checked 50 ns in and at the next clk rise
let tvd = 10n + 250n + 5*500n
let tp2 = -1
meas tran tp2 when v(phi2)=half rise=1 td=$&tvd
if tp2 < 0
  let failed = failed + 1
end
let t50 = tp2 + 50n
let tend = 10n + 6*500n - 0.5n
let d_botp_vcm = v(botp) - v(vcm)
let cm50 = -999
let cmend = -999
meas tran cm50 find d_botp_vcm at=$&t50
meas tran cmend find d_botp_vcm at=$&tend
foreach m vgs_switch vgd_switch vboost vsg_top vds_top vds_cascode vgs_follow vgs_keep vgate_max vgs_on ibs cm50 cmend
  let value = $m
  if value = -999
    echo failed measure $m
    let failed = failed + 1
  end
end

if failed = 0
  let track_lag_ps = lag*1e12
  let track_err_max_mv = vecmax(abs(resid))*1e3
  let track_err_rms_mv = sqrt(mean(resid*resid))*1e3
  let track_err_single_max_mv = vecmax(abs(resid_p))*1e3
  let sample_lag_ps = lag_all*1e12
  let sample_err_max_mv = vecmax(abs(resid_all))*1e3
  let vmax = vecmax(vlev)
  let vmin = vecmin(vlev)
  let sampled_span_v = vmax - vmin
  let dev_v_max = vecmax(vgs_switch)
  foreach m vgd_switch vboost vsg_top vds_top vds_cascode vgs_follow vgs_keep
    if $m > dev_v_max
      let dev_v_max = $m
    end
  end
  let power_uw = -ibs*vsupply*1e6
  let vcm_err_50ns_mv = abs(cm50)*1e3
  let vcm_err_end_mv = abs(cmend)*1e3
  print track_lag_ps track_err_max_mv track_err_rms_mv track_err_single_max_mv sampled_span_v sample_lag_ps sample_err_max_mv
  print vgs_switch vgd_switch vgs_on vboost vsg_top vds_top vds_cascode vgs_follow vgs_keep vgate_max dev_v_max power_uw
  print vcm_err_50ns_mv vcm_err_end_mv
else
  echo failed measures = $&failed
end
.endc
.end
