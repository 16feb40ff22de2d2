* armstage test mode: seven forced codes at the test pins
.include $ROOT/netlist/mdac_core.spice
.include $ROOT/netlist/subadc.spice
.include $ROOT/netlist/armstage_core.spice
.include $ROOT/netlist/armstage.spice
.include $ROOT/benches/stage_pins.inc

* TEST high before EN rises
vtest test 0 {vdd}
ven en_src 0 pwl(0 0 150n 0 150.2n {vdd})
xren en_src en sky130_fd_pr__res_generic_po w=2 l=2

* input for forced code k: 125 k + 100 mV for k <= 0, 125 k - 100 mV for k > 0
* Each level changes mid-way through the previous code's hold, when no sample is taken.
vinp vinp_src 0 pwl(0 0.7625
+ 4.8u 0.7625 4.8002u 0.825
+ 7.0u 0.825 7.0002u 0.8875
+ 9.2u 0.8875 9.2002u 0.95
+ 11.4u 0.95 11.4002u 0.9125
+ 13.6u 0.9125 13.6002u 0.975
+ 15.8u 0.975 15.8002u 1.0375)
vinn vinn_src 0 pwl(0 1.0375
+ 4.8u 1.0375 4.8002u 0.975
+ 7.0u 0.975 7.0002u 0.9125
+ 9.2u 0.9125 9.2002u 0.85
+ 11.4u 0.85 11.4002u 0.8875
+ 13.6u 0.8875 13.6002u 0.825
+ 15.8u 0.825 15.8002u 0.7625)
xrinp vinp_src vinp sky130_fd_pr__res_generic_po w=1 l=2
xrinn vinn_src vinn sky130_fd_pr__res_generic_po w=1 l=2

xdut vdd 0 vinp vinn refp refn resp resn testp testn ph1 ph1e ph2
+ d2 d1 d0 en test trim1 trim0 armstage

.save vdd xdut.hold resp resn testp testn d2 d1 d0 vinp vinn refp refn
* Damp the trapezoidal rule: undamped, the input pins behind their source resistors ring by
* +-0.4 mV from one time point to the next, which would pass for sampled input.
.option xmu=0.4

* KLU and steps of up to 5 ns run the stage faster than the sparse solver with 1 ns steps,
* and the figures stay within their numerical noise. Device bypass is left off, because
* it spreads the residue error of the function bench by several tenths of a millivolt.
.option klu

.control
tran 1n 19.7u 0 5n
linearize
let hold = v(xdut.hold)
let res_mv = 1000*(v(resp) - v(resn))
let pin_mv = 1000*(v(testp) - v(testn))
let supply = v(vdd)
let bit2 = v(d2)
let bit1 = v(d1)
let bit0 = v(d0)
let vin_mv = 1000*(v(vinp) - v(vinn))
let vref_mv = 1000*(v(refp) - v(refn))
set wr_singlescale
set wr_vecnames
wrdata testmode.txt hold res_mv pin_mv supply bit2 bit1 bit0 vin_mv vref_mv
.endc
.end
