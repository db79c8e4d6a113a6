* ra: output noise in phi2, referred to the stage input
.include ../build/xschem/ra.spice
.include ../build/xschem/strongarm.spice
.include ../build/xschem/ref_ladder.spice
.include ../spice/flash17.sp
.include lib/stage2_load.sp

* The amplifier is clocked, so this is an estimate: .noise of the circuit frozen in phi2, with every
* capacitor's bottom plate behind its phi2 switch. The output noise is integrated up to 1 GHz and
* divided by the closed-loop gain that an ac run at 100 kHz measures. The kT/C noise that the phi1
* resets leave on the capacitors is not in it.

* Lower limit, the first bin of the model's SNDR record (2 MS/s over 4096 samples), so that the
* flicker noise the record sees is counted. The model bench and the tests hold it to the record.
.param noise_fmin = 488.28125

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

* sampling capacitors on vcm through their phi2 switches, sized as in ra_transfer. The input is
* in series with their vcm feed, so the gain to the output is that of the residue.
vin feedp vcm dc 0 ac 0.5
ein feedn vcm feedp vcm -1
xscp feedp phi2 botp 0 sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xscpb feedp phi2b botp vdd sg13_lv_pmos w=32u l=0.13u ng=8 m=1
xscn feedn phi2 botn 0 sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xscnb feedn phi2b botn vdd sg13_lv_pmos w=32u l=0.13u ng=8 m=1
xcsp sump botp cap_cmim w=44.7u l=44.7u m=1
xcsn sumn botn cap_cmim w=44.7u l=44.7u m=1

* input switches, off
xsip vcm phi1 botp 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xsipb vcm phi1b botp vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1
xsin vcm phi1 botn 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xsinb vcm phi1b botn vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1

* DAC at mid code: half of Cdac to each reference through its phi2 switch
xdhp sump dhp cap_cmim w=31.6u l=31.6u m=1
xdlp sump dlp cap_cmim w=31.6u l=31.6u m=1
xdhn sumn dhn cap_cmim w=31.6u l=31.6u m=1
xdln sumn dln cap_cmim w=31.6u l=31.6u m=1
xd1 vcm phi1 dhp 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xd1b vcm phi1b dhp vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xd2 vcm phi1 dlp 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xd2b vcm phi1b dlp vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xd3 vcm phi1 dhn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xd3b vcm phi1b dhn vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xd4 vcm phi1 dln 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xd4b vcm phi1b dln vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xd5 vrefp phi2 dhp 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xd5b vrefp phi2b dhp vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xd6 vrefn phi2 dlp 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xd6b vrefn phi2b dlp vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xd7 vrefp phi2 dhn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xd7b vrefp phi2b dhn vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xd8 vrefn phi2 dln 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xd8b vrefn phi2b dln vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1

* summing-node wiring, estimate
cwsp sump 0 300f
cwsn sumn 0 300f

* loads: flash17 in reset and the stage-2 stand-in sampling
vc17 c17 0 0
xladder vrefp vrefn 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 ref_ladder
xflash17 vdd 0 resp resn c17 tap1 tap3 tap5 tap7 tap9 tap11 tap13 tap15 tap17 tap19 tap21 tap23 tap25 tap27 tap29 tap31
+ e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 flash17
xs2 vdd 0 vcm resp resn phi1 phi1b phi2 phi2b stage2_load

* DC paths as in ra_loop. They are transconductors wired as 100 MOhm resistors, because a real
* resistor of that size would add its own thermal noise to the summing nodes.
bsp dcp 0 v = v(x1.vicm) + 0.105*(v(resp) - v(vcm))
bsn dcn 0 v = v(x1.vicm) + 0.105*(v(resn) - v(vcm))
gdp sump dcp sump dcp 1e-8
gdn sumn dcn sumn dcn 1e-8
bcm dcc 0 v = v(x1.rp2) + 0.5*(v(resp) + v(resn)) - v(vcm)
gdc x1.cmc dcc x1.cmc dcc 1e-8

* rppd noise check: a lone resistor carrying 1 uA
iref 0 rtest dc 1u ac 1
xrtest rtest 0 0 rppd w=0.5u l=23u b=0 m=1
btemp tempc 0 v = temper

* KLU gives wrong .noise results
.option sparse

* A dot card, because the control language rounds a number it passes to six digits.
.noise v(resp,resn) vin dec 20 {noise_fmin} 1g

.control
op
let rtest_ohm = v(rtest)/1e-6
let kelvin = v(tempc) + 273.15

* The rppd model must make its thermal noise here, or the bias noise would be missing.
noise v(rtest) iref dec 1 100k 1meg
setplot op1
let rppd_noise_ratio = noise1.onoise_spectrum[1]^2/(4*1.380649e-23*kelvin*rtest_ohm)
print rppd_noise_ratio

run
let noise_fmin_hz = noise3.frequency[0]
print noise_fmin_hz

* closed-loop gain, differential input of 1 V
ac lin 1 100k 100k
let noise_gain = mag(v(resp) - v(resn))
print noise_gain

if (op1.rppd_noise_ratio < 0.9) | (op1.rppd_noise_ratio > 1.1)
  echo ra_noise: rppd makes no thermal noise in .noise, so no figure
else
  if (noise_gain < 3) | (noise_gain > 5)
    echo ra_noise: the closed-loop gain is not near 4, so no figure
  else
    let noise_uv = noise4.onoise_total*1e6/noise_gain
    print noise_uv
  end
end
.endc
.end
