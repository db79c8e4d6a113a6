* ra: differential and common-mode loop gain in phi2 (Tian probe)
.include ../build/xschem/ra.spice
.include ../build/xschem/strongarm.spice
.include ../build/xschem/ref_ladder.spice
.include ../spice/flash17.sp
.include lib/stage2_load.sp

vdd vdd 0 {vdd}
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 20
ccm vcm 0 10p
vrefp refp_src 0 {vrefp}
rrefp refp_src vrefp 20
crefp vrefp 0 1n
vrefn refn_src 0 {vrefn}
rrefn refn_src vrefn 20
crefn vrefn 0 1n

* phases held in phi2
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi1e phi1e 0 0
vphi1eb phi1eb 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0

x1 vdd 0 vcm sump sumn otap otan resp resn phi1 phi1b phi1e phi1eb phi2 phi2b ra

* sampling and DAC capacitors, bottom plates at the references in phi2
xcsp sump vcm cap_cmim w=44.7u l=44.7u m=1
xcsn sumn vcm cap_cmim w=44.7u l=44.7u m=1
xcdp sump vcm cap_cmim w=44.7u l=44.7u m=1
xcdn sumn vcm cap_cmim w=44.7u l=44.7u m=1
* top plates and summing-node wiring, estimate
cwsp sump 0 300f
cwsn sumn 0 300f

* flash17 on the residue, held in reset as in phi2
vc17 c17 0 0
xladder vrefp vrefn 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 ref_ladder
xflash17 vdd 0 resp resn c17 tap1 tap3 tap5 tap7 tap9 tap11 tap13 tap15 tap17 tap19 tap21 tap23 tap25 tap27 tap29 tap31
+ e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 flash17
* stage-2 stand-in, sampling in phi2; standin=0 leaves it out for the record without it
.param standin=1
.param with_standin={standin}
.if (with_standin == 1)
xs2 vdd 0 vcm resp resn phi1 phi1b phi2 phi2b stage2_load
.endif

* Tian probes between the OTA outputs and resp/resn
vtp resp otap dc 0 ac 0
vtn resn otan dc 0 ac 0
itp 0 otap dc 0 ac 0
itn 0 otan dc 0 ac 0

* DC paths standing in for the charge that the phi1 resets leave on Cf and the CMFB capacitors.
* The summing-node paths feed back with the ratio of their capacitive divider (0.105), so the loop
* gain is the same above and below their corner (about 200 Hz). The sense node's path moves its charge
* until the sense node lies as far from the refresh level (rp2, held at vr in phi2) as the output common
* mode from vcm, which is what the refresh imposes. 100 MOhm holds the operating point against the
* leakage of the open switches at 105 C.
bsp dcp 0 v = v(x1.vicm) + 0.105*(v(resp) - v(vcm))
bsn dcn 0 v = v(x1.vicm) + 0.105*(v(resn) - v(vcm))
rdp dcp sump 1e8
rdn dcn sumn 1e8
bcm dcc 0 v = v(x1.rp2) + 0.5*(v(resp) + v(resn)) - v(vcm)
rdc dcc x1.cmc 1e8

.save v(otap) v(otan) v(resp) v(resn) i(vtp) i(vtn)

.control
* differential, voltage then current injection
alter @vtp[acmag] = 1
alter @vtn[acmag] = 1
alter @vtn[acphase] = 180
ac dec 20 1 1g
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 1
alter @itn[acmag] = 1
alter @itn[acphase] = 180
ac dec 20 1 1g
alter @itp[acmag] = 0
alter @itn[acmag] = 0
* common mode, voltage then current injection
alter @vtp[acmag] = 1
alter @vtn[acmag] = 1
alter @vtn[acphase] = 0
ac dec 20 1 1g
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 1
alter @itn[acmag] = 1
alter @itn[acphase] = 0
ac dec 20 1 1g

* loop gains, Middlebrook's double injection: T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv_dm = -(ac1.v(otap) - ac1.v(otan))/(ac1.v(resp) - ac1.v(resn))
let i_dm = -(ac2.i(vtp) - ac2.i(vtn))/2
let ti_dm = (1 - i_dm)/i_dm
let t_dm = (tv_dm*ti_dm - 1)/(tv_dm + ti_dm + 2)
let tv_cm = -(ac3.v(otap) + ac3.v(otan))/(ac3.v(resp) + ac3.v(resn))
let i_cm = -(ac4.i(vtp) + ac4.i(vtn))/2
let ti_cm = (1 - i_cm)/i_cm
let t_cm = (tv_cm*ti_cm - 1)/(tv_cm + ti_cm + 2)
let dm_db = db(t_dm)
let dm_ph = 180/pi*cph(t_dm)
let cm_db = db(t_cm)
let cm_ph = 180/pi*cph(t_cm)

* loop gains for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata ra_loop.txt dm_db dm_ph cm_db cm_ph

* crossover and margin of each loop; a sentinel shows a measure that failed
let ugf = -1
let ugf_cm = -1
meas ac ugf when dm_db=0 fall=1
meas ac ugf_cm when cm_db=0 fall=1
let phase = -1e3
let phase_cm = -1e3
let gain_dc = -1e3
if ugf > 0
  meas ac phase find dm_ph at=$&ugf
end
if ugf_cm > 0
  meas ac phase_cm find cm_ph at=$&ugf_cm
end
meas ac gain_dc find dm_db at=100
if phase > -1e3
  let pm_deg = 180 + phase
  let ugf_mhz = ugf/1e6
  print pm_deg ugf_mhz
end
if phase_cm > -1e3
  let pm_cm_deg = 180 + phase_cm
  let ugf_cm_mhz = ugf_cm/1e6
  print pm_cm_deg ugf_cm_mhz
end
if gain_dc > -1e3
  let dc_loop_gain_db = gain_dc
  print dc_loop_gain_db
end
.endc
.end
