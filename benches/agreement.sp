* armstage agreement: 32-step staircase at 10 MS/s
.include $ROOT/netlist/mdac_core.spice
.include $ROOT/netlist/subadc.spice
.include $ROOT/netlist/armstage_core.spice
.include $ROOT/benches/stage_pins.inc

* staircase, -502 to +502 mV in 32 steps
.param steps=32
.include $ROOT/benches/stage_ramp.inc
