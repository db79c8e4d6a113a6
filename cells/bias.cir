* constant-gm bias with start-up, cascode gate and input common mode
.subckt bias vdd vss vbp vbn vbnc vpc vicm
*.pininfo vdd:B vss:B vbp:O vbn:O vbnc:O vpc:O vicm:O
* beta-multiplier core
XM1 g1 g1 vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1 ; unit, weak inversion
XM2 d2 g1 sr vss sg13_lv_nmos w=16u l=1u ng=4 m=1 ; K = 4
XM13 vbp vbnc d2 vss sg13_lv_nmos w=8u l=0.5u ng=1 m=1 ; cascode, core current moves 1.5% from 1.08 to 1.2 V
XR1 sr vss vss rppd w=0.5u l=23u b=0 m=1 ; sets the unit current of about 5 uA
XM3 g1 vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 ; unit mirror, every PMOS mirror uses this finger
XM4 vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 ; unit mirror
* start-up
XM5 st vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 m=1 ; weak pull-up, well below the core current
XM6 st g1 vss vss sg13_lv_nmos w=8u l=0.5u ng=1 m=1 ; clears st once the core runs, strong against XM5
XM7 vbp st vss vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 ; pulls vbp down while st is high
* cascode gate, replica Vgs plus about 0.17 V
XM8 vbnc vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 ; unit mirror
XR2 vbnc nd vss rppd w=0.5u l=70u b=0 m=1 ; drain room for the load devices
XM9 nd nd vss vss sg13_lv_nmos w=2.7u l=1u ng=1 m=1 ; current density of the OTA cascodes
* load gate
XM10 vbn vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 ; unit mirror
XM11 vbn vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1 ; load unit finger, narrow-width effect matched
* input common mode and PMOS cascode gate
XM12 vicm vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 ; unit mirror
XR3 vicm vpc vss rppd w=0.5u l=116u b=0 m=1 ; about 0.35 V, low enough for the tail at slow_cold
XR4 vpc vss vss rppd w=0.5u l=24u b=0 m=1 ; a sixth of vicm
XC1 vicm vss cap_cmim w=20u l=20u m=1 ; 0.6 pF, softens the kick of the phi1e reset
.ends
