* Cells and SPICE levels of the whole stage, with the stage-2 stand-in
.include ../../build/xschem/clockgen.spice
.include ../../build/xschem/bootstrap_switch.spice
.include ../../build/xschem/sample_caps.spice
.include ../../build/xschem/ref_ladder.spice
.include ../../build/xschem/strongarm.spice
.include ../../build/xschem/dac_decode.spice
.include ../../build/xschem/dac_unit.spice
.include ../../build/xschem/ra.spice
.include ../../spice/flash9.sp
.include ../../spice/flash17.sp
.include ../../spice/dac33.sp
.include ../../spice/stage1.sp
.include stage2_load.sp
