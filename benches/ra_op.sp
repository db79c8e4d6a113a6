* ra: operating point in phi2 with zero residue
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

x1 vdd 0 vcm sump sumn resp resn resp resn phi1 phi1b phi1e phi1eb phi2 phi2b ra

* sampling and DAC capacitors, bottom plates at the references in phi2
xcsp sump vcm cap_cmim w=44.7u l=44.7u m=1
xcsn sumn vcm cap_cmim w=44.7u l=44.7u m=1
xcdp sump vcm cap_cmim w=44.7u l=44.7u m=1
xcdn sumn vcm cap_cmim w=44.7u l=44.7u m=1
cwsp sump 0 300f
cwsn sumn 0 300f

* flash17 held in reset as in phi2, and the stage-2 stand-in
vc17 c17 0 0
xladder vrefp vrefn 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 ref_ladder
xflash17 vdd 0 resp resn c17 tap1 tap3 tap5 tap7 tap9 tap11 tap13 tap15 tap17 tap19 tap21 tap23 tap25 tap27 tap29 tap31
+ e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 flash17
xs2 vdd 0 vcm resp resn phi1 phi1b phi2 phi2b stage2_load

* DC paths for the charge that the phi1 resets leave on Cf and the CMFB capacitors, as in ra_loop:
* the summing nodes follow their capacitive divider and the sense node keeps the refresh relation
* (sense node minus rp2 equal to the output common mode minus vcm).
bsp dcp 0 v = v(x1.vicm) + 0.105*(v(resp) - v(vcm))
bsn dcn 0 v = v(x1.vicm) + 0.105*(v(resn) - v(vcm))
rdp dcp sump 1e8
rdn dcn sumn 1e8
bcm dcc 0 v = v(x1.rp2) + 0.5*(v(resp) + v(resn)) - v(vcm)
rdc dcc x1.cmc 1e8

.control
op
let out_mv = 1e3*(v(resp) - v(resn))
let outcm_mv = 1e3*(0.5*(v(resp) + v(resn)) - v(vcm))
print out_mv outcm_mv
* every PSP device with its full name, one parameter a line
set altshow
show n : vds vgs vdss vsat ids > ra_op.txt
.endc
.end
