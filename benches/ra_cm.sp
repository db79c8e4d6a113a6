ra_cm: output common mode that the CMFB settles to, from its steady-state relation
.include ../build/xschem/ra.spice
.include lib/stage2_load.sp
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vphi1 phi1 0 {vdd}
vphi1b phi1b 0 0
vphi1e phi1e 0 {vdd}
vphi1eb phi1eb 0 0
vphi2 phi2 0 0
vphi2b phi2b 0 {vdd}
x1 vdd 0 vcm sump sumn resp resn resp resn phi1 phi1b phi1e phi1eb phi2 phi2b ra
xcsp sump vcm cap_cmim w=44.7u l=44.7u m=1
xcsn sumn vcm cap_cmim w=44.7u l=44.7u m=1
xs2 vdd 0 vcm resp resn phi1 phi1b phi2 phi2b stage2_load
* the refresh's steady state: sense node - output common mode = vbp - vcm
bcmfb x1.cmc 0 i = 1m*(v(x1.cmc) - v(x1.vbp) - 0.5*(v(resp) + v(resn)) + v(vcm))
* DC path for the nodes that have none in phi1
.option rshunt=1e12
.control
op
let cm_err_mv = 1000*(0.5*(v(resp)+v(resn)) - v(vcm))
let cmc_mv = 1000*(v(x1.cmc) - v(x1.vbp))
print cm_err_mv cmc_mv
.endc
.end
