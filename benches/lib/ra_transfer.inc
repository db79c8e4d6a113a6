* Residue-transfer circuit of ra shared by ra_linearity and the model bench: references, phases,
* sampling switches, Cs, a DAC at mid code, flash17 and the stage-2 load. The including deck drives
* the differential input v(x) and sets the run.

* The run starts from power-up with every node at zero (uic): the supply, vcm and the references ramp
* up over 200 ns, and the phases follow the supply as the clock generator's inverters would give them.
vdd vdd 0 pwl(0 0 200n {vdd})

* references through their source impedance, decoupled on the bench
vrefp refp_src 0 pwl(0 0 200n {vrefp})
rrefp refp_src vrefp 20
crefp vrefp 0 1n
vrefn refn_src 0 pwl(0 0 200n {vrefn})
rrefn refn_src vrefn 20
crefn vrefn 0 1n
vcm cm_src 0 pwl(0 0 200n {vcm})
rcm cm_src vcm 20
ccm vcm 0 1n

* phases, 2 MHz: clk rises at 0 and falls at 250 ns of each cycle
vphi1u phi1u 0 pulse(1 0 252n 150p 150p 252.85n 500n)
vphi1eu phi1eu 0 pulse(1 0 250.5n 150p 150p 254.35n 500n)
vphi2u phi2u 0 pulse(0 1 258.5n 150p 150p 243.35n 500n)
vc17u c17u 0 pulse(1 0 258.5n 150p 150p 241.85n 500n)
bphi1 phi1_src 0 v = v(vdd)*v(phi1u)
bphi1b phi1b_src 0 v = v(vdd)*(1 - v(phi1u))
bphi1e phi1e_src 0 v = v(vdd)*v(phi1eu)
bphi1eb phi1eb_src 0 v = v(vdd)*(1 - v(phi1eu))
bphi2 phi2_src 0 v = v(vdd)*v(phi2u)
bphi2b phi2b_src 0 v = v(vdd)*(1 - v(phi2u))
bc17 c17_src 0 v = v(vdd)*v(c17u)
rphi1 phi1_src phi1 100
rphi1b phi1b_src phi1b 100
rphi1e phi1e_src phi1e 100
rphi1eb phi1eb_src phi1eb 100
rphi2 phi2_src phi2 100
rphi2b phi2b_src phi2b 100
rc17 c17_src c17 100

binp inp_src 0 v = {vcm} + 0.5*v(x)
binn inn_src 0 v = {vcm} - 0.5*v(x)
rinp inp_src inp 100
rinn inn_src inn 100

x1 vdd 0 vcm sump sumn resp resn resp resn phi1 phi1b phi1e phi1eb phi2 phi2b ra

* sampling capacitors: the input in phi1, vcm in phi2. The vcm switches are wide because a
* transmission gate at mid-rail is about 8 kOhm at slow_cold for 4u/8u, which would slow the transfer.
xsip inp phi1 botp 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xsipb inp phi1b botp vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1
xsin inn phi1 botn 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xsinb inn phi1b botn vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1
xscp vcm phi2 botp 0 sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xscpb vcm phi2b botp vdd sg13_lv_pmos w=32u l=0.13u ng=8 m=1
xscn vcm phi2 botn 0 sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xscnb vcm phi2b botn vdd sg13_lv_pmos w=32u l=0.13u ng=8 m=1
xcsp sump botp cap_cmim w=44.7u l=44.7u m=1
xcsn sumn botn cap_cmim w=44.7u l=44.7u m=1

* DAC at mid code: half of Cdac to each reference in phi2, so V_DAC = 0 with real switching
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

* top plates and summing-node wiring, estimate
cwsp sump 0 300f
cwsn sumn 0 300f

* flash17 on the residue, latching where phi2e falls and reset from phi2 on
xladder vrefp vrefn 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 ref_ladder
xflash17 vdd 0 resp resn c17 tap1 tap3 tap5 tap7 tap9 tap11 tap13 tap15 tap17 tap19 tap21 tap23 tap25 tap27 tap29 tap31
+ e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 flash17
xs2 vdd 0 vcm resp resn phi1 phi1b phi2 phi2b stage2_load


* supply, temperature and a lone rppd at 1 uA, to show that a run at the trim condition took it
btemp tempc 0 v = temper
iref 0 rtest 1u
xrtest rtest 0 0 rppd w=0.5u l=23u b=0 m=1
