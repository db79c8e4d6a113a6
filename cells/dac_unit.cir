* DAC unit: one Cf/8 capacitor with its bottom-plate switches
.subckt dac_unit vdd vss top vrefp vrefn vcm hi lo
*.pininfo vdd:B vss:B top:B vrefp:I vrefn:I vcm:I hi:I lo:I

* unit capacitor
XCU top plate cap_cmim w=7.85u l=7.85u m=1 ; Cf/8 = 93.75 fF
CW1 plate vss 6f
CW2 top vss 2f

* switch drivers
XIH vdd vss hi hi_n dig_inv
XNM vdd vss hi lo mid dig_nor2
XIM vdd vss mid mid_n dig_inv

* plate switches
XMP plate hi_n vrefp vdd sg13_lv_pmos w=0.6u l=0.13u ; 1 ns plate settling at slow, small injection
XMN plate lo vrefn vss sg13_lv_nmos w=0.3u l=0.13u ; 1 ns plate settling at slow, small injection
XMCN plate mid vcm vss sg13_lv_nmos w=0.5u l=0.13u ; weak at vcm, settles in phi1 only
XMCP plate mid_n vcm vdd sg13_lv_pmos w=1u l=0.13u ; carries vcm at slow_cold
.ends
