* clockgen: phase delays, non-overlap and supply power
.include ../build/xschem/clockgen.spice

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 10n 150p 150p 249.85n 500n)
rclk clk_src clk 100
vcal cal_src 0 pwl(0 0 1510n 0 1510.15n {vdd})
rcal cal_src cal 100

x1 vdd 0 clk cal phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb phis phisb phicm phicmb c9 c17 clockgen

* estimated loads
cphi1 phi1 0 65f
cphi1b phi1b 0 65f
cphi1e phi1e 0 30f
cphi1eb phi1eb 0 30f
cphi2 phi2 0 100f
cphi2b phi2b 0 140f
cphi2e phi2e 0 20f
cphi2eb phi2eb 0 20f
cphis phis 0 30f
cphisb phisb 0 30f
cphicm phicm 0 30f
cphicmb phicmb 0 400f
cc9 c9 0 80f
cc17 c17 0 160f

.csparam vsupply={vdd}
.tran 100p 2020n
.save v(clk) v(phi1) v(phi1b) v(phi1e) v(phi1eb) v(phi2) v(phi2b) v(phi2e) v(phi2eb) v(phis) v(phisb) v(phicm) v(phicmb) v(c9) v(c17) i(vdd)

.control
run
let half = vsupply/2
let low = 0.1*vsupply
let high = 0.9*vsupply
let failed = 0
foreach m rise_ref fall_ref phi2e_off phi2_off phi1_on phi1e_on phi1e_off phi1_off phi2_on phi2e_on c17_on c9_on phis_on phis_off phicm_on phicm_off phi2_gone phi1_starts phi1_gone phi2_starts phicm_gone phis_starts phis_gone phicm_starts phi1b_gone phi2b_starts phi2b_gone phi1b_starts phi1eb_on phi1b_on phi2b_off phis_cal phicm_cal ivdd
  let $m = -999
end

* edges after clk rise at 1010 ns and clk fall at 1260 ns
meas tran rise_ref when v(clk)=half rise=1 td=1005n
meas tran fall_ref when v(clk)=half fall=1 td=1255n
meas tran phi2e_off when v(phi2e)=half fall=1 td=1005n
meas tran phi2_off when v(phi2)=half fall=1 td=1005n
meas tran phi1_on when v(phi1)=half rise=1 td=1005n
meas tran phi1e_on when v(phi1e)=half rise=1 td=1005n
meas tran phi1e_off when v(phi1e)=half fall=1 td=1255n
meas tran phi1_off when v(phi1)=half fall=1 td=1255n
meas tran phi2_on when v(phi2)=half rise=1 td=1255n
meas tran phi2e_on when v(phi2e)=half rise=1 td=1255n
meas tran c17_on when v(c17)=half rise=1 td=1005n
meas tran c9_on when v(c9)=half rise=1 td=1255n
meas tran phis_on when v(phis)=half rise=1 td=1005n
meas tran phis_off when v(phis)=half fall=1 td=1255n
meas tran phicm_on when v(phicm)=half rise=1 td=1255n
meas tran phicm_off when v(phicm)=half fall=1 td=1005n

* non-overlap, from 10 % of the falling phase to 10 % of the rising one
meas tran phi2_gone when v(phi2)=low fall=1 td=1005n
meas tran phi1_starts when v(phi1)=low rise=1 td=1005n
meas tran phi1_gone when v(phi1)=low fall=1 td=1255n
meas tran phi2_starts when v(phi2)=low rise=1 td=1255n
meas tran phicm_gone when v(phicm)=low fall=1 td=1005n
meas tran phis_starts when v(phis)=low rise=1 td=1005n
meas tran phis_gone when v(phis)=low fall=1 td=1255n
meas tran phicm_starts when v(phicm)=low rise=1 td=1255n
meas tran phi1b_gone when v(phi1b)=high rise=1 td=1255n
meas tran phi2b_starts when v(phi2b)=high fall=1 td=1255n
meas tran phi2b_gone when v(phi2b)=high rise=1 td=1005n
meas tran phi1b_starts when v(phi1b)=high fall=1 td=1005n

* complement skew at the sampling edge
meas tran phi1eb_on when v(phi1eb)=half rise=1 td=1255n
meas tran phi1b_on when v(phi1b)=half rise=1 td=1255n
meas tran phi2b_off when v(phi2b)=half rise=1 td=1005n

* calibration cycle: phis held off, phicm held on
meas tran phis_cal max v(phis) from=1515n to=2010n
meas tran phicm_cal min v(phicm) from=1515n to=2010n

* supply power over one normal cycle
meas tran ivdd avg i(vdd) from=1000n to=1500n

foreach m rise_ref fall_ref phi2e_off phi2_off phi1_on phi1e_on phi1e_off phi1_off phi2_on phi2e_on c17_on c9_on phis_on phis_off phicm_on phicm_off phi2_gone phi1_starts phi1_gone phi2_starts phicm_gone phis_starts phis_gone phicm_starts phi1b_gone phi2b_starts phi2b_gone phi1b_starts phi1eb_on phi1b_on phi2b_off phis_cal phicm_cal ivdd
  let value = $m
  if value = -999
    echo failed measure $m
    let failed = failed + 1
  end
end

if failed = 0
  let phi2e_off_ns = (phi2e_off - rise_ref)*1e9
  let phi2_off_ns = (phi2_off - rise_ref)*1e9
  let phi1_on_ns = (phi1_on - rise_ref)*1e9
  let phi1e_on_ns = (phi1e_on - rise_ref)*1e9
  let c17_on_ns = (c17_on - rise_ref)*1e9
  let phi1e_off_ns = (phi1e_off - fall_ref)*1e9
  let phi1_off_ns = (phi1_off - fall_ref)*1e9
  let phi2_on_ns = (phi2_on - fall_ref)*1e9
  let phi2e_on_ns = (phi2e_on - fall_ref)*1e9
  let c9_on_ns = (c9_on - fall_ref)*1e9
  let phis_on_ns = (phis_on - rise_ref)*1e9
  let phis_off_ns = (phis_off - fall_ref)*1e9
  let phicm_on_ns = (phicm_on - fall_ref)*1e9
  let phicm_off_ns = (phicm_off - rise_ref)*1e9
  let gap_phi2_phi1_ns = (phi1_starts - phi2_gone)*1e9
  let gap_phi1_phi2_ns = (phi2_starts - phi1_gone)*1e9
  let gap_phi2b_phi1b_ns = (phi1b_starts - phi2b_gone)*1e9
  let gap_phi1b_phi2b_ns = (phi2b_starts - phi1b_gone)*1e9
  let gap_phicm_phis_ns = (phis_starts - phicm_gone)*1e9
  let gap_phis_phicm_ns = (phicm_starts - phis_gone)*1e9
  let lead_phi1e_phi1_ns = (phi1_off - phi1e_off)*1e9
  let lead_phi2e_phi2_ns = (phi2_off - phi2e_off)*1e9
  let skew_phi1e_ps = (phi1eb_on - phi1e_off)*1e12
  let skew_phi1_ps = (phi1b_on - phi1_off)*1e12
  let skew_phi2_ps = (phi2b_off - phi2_off)*1e12
  let phis_cal_v = phis_cal
  let phicm_cal_v = phicm_cal
  let power_uw = -ivdd*vsupply*1e6
  print phi2e_off_ns phi2_off_ns phi1_on_ns phi1e_on_ns c17_on_ns phi1e_off_ns phi1_off_ns phi2_on_ns phi2e_on_ns c9_on_ns
  print phis_on_ns phis_off_ns phicm_on_ns phicm_off_ns
  print gap_phi2_phi1_ns gap_phi1_phi2_ns gap_phi2b_phi1b_ns gap_phi1b_phi2b_ns gap_phicm_phis_ns gap_phis_phicm_ns
  print lead_phi1e_phi1_ns lead_phi2e_phi2_ns skew_phi1e_ps skew_phi1_ps skew_phi2_ps
  print phis_cal_v phicm_cal_v power_uw
end
.endc
.end
