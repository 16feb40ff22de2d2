* armstage function: full-scale staircase at 10 MS/s
.include $ROOT/netlist/mdac_core.spice
.include $ROOT/netlist/subadc.spice
.include $ROOT/netlist/armstage_core.spice
.include $ROOT/benches/stage_pins.inc

* staircase, -502 to +502 mV in 128 steps
.param steps=128
.include $ROOT/benches/stage_ramp.inc
