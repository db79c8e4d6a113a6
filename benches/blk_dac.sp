* dac_decode with dac33: committed codes, calibration cycles, charge steps and d1
.include ../build/xschem/clockgen.spice
.include ../build/xschem/dac_decode.spice
.include ../build/xschem/dac_unit.spice
.include ../spice/dac33.sp

* supplies and references
vddclk vddclk 0 {vdd}
vdddec vdddec 0 {vdd}
vdddac vdddac 0 {vdd}
vvrefp vrefp_src 0 {vrefp}
rvrefp vrefp_src vrefp 20
cvrefp vrefp 0 100p
vvrefn vrefn_src 0 {vrefn}
rvrefn vrefn_src vrefn 20
cvrefn vrefn 0 100p
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 20
cvcm vcm 0 100p

* summing nodes held by the bench, currents integrated for the charge
vsump sump_src 0 0.5
rsump sump_src topp 10
vsumn sumn_src 0 0.5
rsumn sumn_src topn 10

* clock, mode and sequence bits change 1 ns after clk rise, flash bits 3 ns after clk fall
vclk clk_src 0 pulse(0 {vdd} 10n 150p 150p 249.85n 500n)
rclk clk_src clk 100
vcal cal_src 0 pwl(0 0 2511n 0 2511.15n {vdd} 4011n {vdd} 4011.15n 0)
rcal cal_src cal 100
vt1 t1_src 0 pwl(0 0 1011n 0 1011.15n {vdd} 1511n {vdd} 1511.15n 0 2511n 0 2511.15n {vdd} 3011n {vdd} 3011.15n 0 3511n 0 3511.15n {vdd})
rt1 t1_src t1 100
vt2 t2_src 0 pwl(0 0 3511n 0 3511.15n {vdd})
rt2 t2_src t2 100
vt3 t3_src 0 pwl(0 0 1011n 0 1011.15n {vdd} 1511n {vdd} 1511.15n 0 2511n 0 2511.15n {vdd} 3011n {vdd} 3011.15n 0 3511n 0 3511.15n {vdd})
rt3 t3_src t3 100
vb1 b1_src 0 pwl(0 0 763n 0 763.15n {vdd} 2763n {vdd} 2763.15n 0 3263n 0 3263.15n {vdd})
rb1 b1_src b1 100
vb2 b2_src 0 pwl(0 0 763n 0 763.15n {vdd} 2763n {vdd} 2763.15n 0 3263n 0 3263.15n {vdd})
rb2 b2_src b2 100
vb3 b3_src 0 pwl(0 0 763n 0 763.15n {vdd} 2763n {vdd} 2763.15n 0 3263n 0 3263.15n {vdd} 3763n {vdd} 3763.15n 0)
rb3 b3_src b3 100
vb4 b4_src 0 pwl(0 0 763n 0 763.15n {vdd} 1763n {vdd} 1763.15n 0 2263n 0 2263.15n {vdd} 2763n {vdd} 2763.15n 0 3263n 0 3263.15n {vdd} 3763n {vdd} 3763.15n 0)
rb4 b4_src b4 100
vb5 b5_src 0 pwl(0 0 763n 0 763.15n {vdd} 1263n {vdd} 1263.15n 0 2263n 0 2263.15n {vdd} 2763n {vdd} 2763.15n 0 3263n 0 3263.15n {vdd} 3763n {vdd} 3763.15n 0)
rb5 b5_src b5 100
vb6 b6_src 0 pwl(0 0 763n 0 763.15n {vdd} 1263n {vdd} 1263.15n 0 3263n 0 3263.15n {vdd} 3763n {vdd} 3763.15n 0)
rb6 b6_src b6 100
vb7 b7_src 0 pwl(0 0 763n 0 763.15n {vdd} 1263n {vdd} 1263.15n 0 3263n 0 3263.15n {vdd} 3763n {vdd} 3763.15n 0)
rb7 b7_src b7 100
vb8 b8_src 0 pwl(0 0 763n 0 763.15n {vdd} 1263n {vdd} 1263.15n 0 3263n 0 3263.15n {vdd} 3763n {vdd} 3763.15n 0)
rb8 b8_src b8 100

xclk vddclk 0 clk cal phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb phis phisb phicm phicmb c9 c17 clockgen
xdec vdddec 0 phi1 phi1b phi2 phi2b cal t1 t2 t3 b1 b2 b3 b4 b5 b6 b7 b8
+ d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9 hi10 hi11 hi12 hi13
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10 lo11 lo12 lo13 dac_decode
xdac vdddac 0 topp topn vrefp vrefn vcm
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9 hi10 hi11 hi12 hi13
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10 lo11 lo12 lo13 dac33

* other clockgen loads
clphi1 phi1 0 50f
clphi1b phi1b 0 50f
clphi1e phi1e 0 30f
clphi1eb phi1eb 0 30f
clphi2 phi2 0 50f
clphi2b phi2b 0 50f
clphis phis 0 30f
clphisb phisb 0 30f
clphicm phicm 0 30f
clphicmb phicmb 0 400f
clc9 c9 0 80f
clc17 c17 0 160f
clphi2e phi2e 0 20f
clphi2eb phi2eb 0 20f
cd1_0 d1_0 0 10f
cd1_1 d1_1 0 10f
cd1_2 d1_2 0 10f
cd1_3 d1_3 0 10f
cd1_4 d1_4 0 10f
cd1_5 d1_5 0 10f
cd1_6 d1_6 0 10f
cd1_7 d1_7 0 10f

* The decoder's latches start in the state that their inputs give at t = 0 (every code bit and
* cal low), so the operating point does not have to pick a side of each latch's keeper loop;
* without them gmin and source stepping fail at ss, -40 C with bcs passives.
.ic v(xdec.xlcal.store)=0 v(xdec.xlt1.store)=0 v(xdec.xlt2.store)=0 v(xdec.xlt3.store)=0
.ic v(xdec.xle0.store)={vdd} v(xdec.xle1.store)={vdd} v(xdec.xle2.store)={vdd} v(xdec.xle6.store)={vdd}
.ic v(xdec.xle10.store)={vdd} v(xdec.xle11.store)={vdd} v(xdec.xle12.store)={vdd} v(xdec.xle13.store)={vdd}
.ic v(xdec.xld0.store)={vdd} v(xdec.xld1.store)={vdd} v(xdec.xld2.store)={vdd} v(xdec.xld3.store)={vdd}
.ic v(xdec.xld4.store)={vdd} v(xdec.xld5.store)={vdd} v(xdec.xld6.store)={vdd} v(xdec.xld7.store)={vdd}

.csparam vsupply={vdd}
.csparam vcmv={vcm}
.csparam vrefp_v={vrefp}
.csparam vrefn_v={vrefn}
.tran 0.5n 4530n
.save v(clk) v(phi2) v(phi1e) i(vsump) i(vsumn) i(vddclk) i(vdddec) i(vdddac) hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9 hi10 hi11 hi12 hi13 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10 lo11 lo12 lo13
+ d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7 v(vrefp) v(vrefn) v(xdac.xn0_0.plate) v(xdac.xp0_0.plate) v(xdac.xp3_0.plate) v(xdac.xp13_0.plate) v(xdac.xn7_0.plate)

.control
run
let failed = 0
let half = vsupply/2
let ncycles = 9
let expect_n = vector(ncycles)
let expect_d1 = vector(ncycles)
let expect_n[0] = 0
let expect_d1[0] = 0
let expect_n[1] = 32
let expect_d1[1] = 255
let expect_n[2] = 16
let expect_d1[2] = 15
let expect_n[3] = 12
let expect_d1[3] = 7
let expect_n[4] = 20
let expect_d1[4] = 31
let expect_n[5] = 17
let expect_d1[5] = 15
let expect_n[6] = 13
let expect_d1[6] = 15
let expect_n[7] = 19
let expect_d1[7] = 15
let expect_n[8] = 8
let expect_d1[8] = 3
let charge = vector(ncycles)
let d1_now = vector(ncycles)
let d1_held = vector(ncycles)
let lowest = 1
let d1_bad = 0
let idle_max = 0
let plate_off = 0
let c = 0
while c < ncycles
  let tfall = 10n + 500n*c + 250n
  let tq0 = tfall + 5n
  let tq1 = tfall + 240n
  let qp = -999
  let qn = -999
  meas tran qp integ i(vsump) from=$&tq0 to=$&tq1
  meas tran qn integ i(vsumn) from=$&tq0 to=$&tq1
  if qp = -999
    let failed = failed + 1
  end
  if qn = -999
    let failed = failed + 1
  end
  let charge[c] = qn - qp

* d1 2 ns after phi2 rise and again just before the next phi2
  let tp2 = -1
  let tp2d = tfall + 1n
  meas tran tp2 when v(phi2)=half rise=1 td=$&tp2d
  if tp2 < 0
    let failed = failed + 1
  end
  let td1 = tp2 + 2n
  let td2 = tfall + 505n
  let count1 = 0
  let count2 = 0
  let weight = 1
  foreach node d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7
    let dv = -999
    meas tran dv find v($node) at=$&td1
    if dv = -999
      let failed = failed + 1
    end
    let count1 = count1 + weight*(dv gt half)
    if abs(dv - half) < 0.4*vsupply
      let d1_bad = d1_bad + 1
    end
    if c < ncycles - 1
      let dv = -999
      meas tran dv find v($node) at=$&td2
      if dv = -999
        let failed = failed + 1
      end
      let count2 = count2 + weight*(dv gt half)
    end
    let weight = 2*weight
  end
  let d1_now[c] = count1
  let d1_held[c] = count2
  let d1_bad = d1_bad + (count1 ne expect_d1[c])
  if c < ncycles - 1
    let d1_bad = d1_bad + (count2 ne expect_d1[c])
  end

* every hi and lo low through phi1, plates at vcm when phi1e falls
  if c > 0
    let tw0 = tfall - 245n
    let tw1 = tfall
    foreach node hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9 hi10 hi11 hi12 hi13 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10 lo11 lo12 lo13
      let vmx = -999
      meas tran vmx max v($node) from=$&tw0 to=$&tw1
      if vmx = -999
        let failed = failed + 1
      end
      if vmx > idle_max
        let idle_max = vmx
      end
    end
    let ts = -1
    let tsd = tfall - 1n
    meas tran ts when v(phi1e)=half fall=1 td=$&tsd
    if ts < 0
      let failed = failed + 1
    end
    foreach node xdac.xp0_0.plate xdac.xp3_0.plate xdac.xp13_0.plate xdac.xn7_0.plate
      let vp = -999
      meas tran vp find v($node) at=$&ts
      if vp = -999
        let failed = failed + 1
      end
      if abs(vp - vcmv) > plate_off
        let plate_off = abs(vp - vcmv)
      end
    end
  end
  let c = c + 1
end

* plates settled on the references 30 ns into phi2 of the all-high cycle
let tset = -1
let tsetd = 10n + 500n + 251n
meas tran tset when v(phi2)=half rise=1 td=$&tsetd
if tset < 0
  let failed = failed + 1
end
let tset = tset + 30n
let d_hi = v(xdac.xp0_0.plate) - v(vrefp)
let d_lo = v(xdac.xn0_0.plate) - v(vrefn)
let set_hi = -999
let set_lo = -999
meas tran set_hi find d_hi at=$&tset
meas tran set_lo find d_lo at=$&tset
if set_hi = -999
  let failed = failed + 1
end
if set_lo = -999
  let failed = failed + 1
end

* supply currents over whole cycles
let tp0 = 10n + 500n
let tp1 = 10n + 500n*ncycles
let ivddclk = -999
meas tran ivddclk avg i(vddclk) from=$&tp0 to=$&tp1
if ivddclk = -999
  let failed = failed + 1
end
let ivdddec = -999
meas tran ivdddec avg i(vdddec) from=$&tp0 to=$&tp1
if ivdddec = -999
  let failed = failed + 1
end
let ivdddac = -999
meas tran ivdddac avg i(vdddac) from=$&tp0 to=$&tp1
if ivdddac = -999
  let failed = failed + 1
end

if failed = 0
  let unit_step = (charge[1] - charge[0])/32
  let n_meas = (charge - charge[0])/unit_step
  let n_err = n_meas - expect_n
  let dac_n_err_max = vecmax(abs(n_err))
  let dac_unit_ff = abs(unit_step)/(2*(vrefp_v - vrefn_v))*1e15
  let d1_errors = d1_bad
  let idle_max_v = idle_max
  let plate_off_mv = plate_off*1e3
  let plate_settle_30ns_mv = abs(set_hi)*1e3
  if abs(set_lo) > abs(set_hi)
    let plate_settle_30ns_mv = abs(set_lo)*1e3
  end
  let power_clockgen_uw = -ivddclk*vsupply*1e6
  let power_decode_uw = -ivdddec*vsupply*1e6
  let power_dac_uw = -ivdddac*vsupply*1e6
  print n_meas expect_n d1_now d1_held expect_d1
  print dac_n_err_max dac_unit_ff d1_errors idle_max_v plate_off_mv plate_settle_30ns_mv power_clockgen_uw power_decode_uw power_dac_uw
else
  echo failed measures = $&failed
end
.endc
.end
