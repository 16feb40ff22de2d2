* armstage test mode: seven forced codes at the test pins
.include $ROOT/netlist/mdac_core.spice
.include $ROOT/netlist/subadc.spice
.include $ROOT/netlist/armstage_core.spice
.include $ROOT/netlist/armstage.spice

* supply and static pins, TEST high before EN rises
vdd vdd 0 {vdd}
vtest test 0 {vdd}
ven en_src 0 pwl(0 0 150n 0 150.2n {vdd})
xren en_src en sky130_fd_pr__res_generic_po w=2 l=2
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 0
vload vload 0 {vdd}

* references through 20 ohm
vrefp refp_src 0 1.15
vrefn refn_src 0 0.65
xrrefp refp_src refp sky130_fd_pr__res_generic_po w=5 l=2
xrrefn refn_src refn sky130_fd_pr__res_generic_po w=5 l=2

* clocks through 50 ohm, 0.2 ns edges
vph1 ph1_src 0 pulse({vdd} 0 47n 0.2n 0.2n 52.6n 100n)
vph1e ph1e_src 0 pulse({vdd} 0 46n 0.2n 0.2n 53.6n 100n)
vph2 ph2_src 0 pulse(0 {vdd} 50n 0.2n 0.2n 46.8n 100n)
xrph1 ph1_src ph1 sky130_fd_pr__res_generic_po w=2 l=2
xrph1e ph1e_src ph1e sky130_fd_pr__res_generic_po w=2 l=2
xrph2 ph2_src ph2 sky130_fd_pr__res_generic_po w=2 l=2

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

* next stage, test pin loads of 10 pF, code inputs
xcresp 0 resp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcresn 0 resn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xctestp 0 testp sky130_fd_pr__cap_mim_m3_1 w=31.3 l=31.3 m=5
xctestn 0 testn sky130_fd_pr__cap_mim_m3_1 w=31.3 l=31.3 m=5
xld0 d0 0 0 vload vload d0_load sky130_fd_sc_hd__inv_1
xld1 d1 0 0 vload vload d1_load sky130_fd_sc_hd__inv_1
xld2 d2 0 0 vload vload d2_load sky130_fd_sc_hd__inv_1

.save vdd xdut.hold resp resn testp testn d2 d1 d0
* Damp the trapezoidal rule: undamped, the input pins behind their source resistors ring by
* +-0.4 mV from one time point to the next, which would pass for sampled input.
.option xmu=0.4

.control
tran 1n 19.7u
linearize
let hold = v(xdut.hold)
let res_mv = 1000*(v(resp) - v(resn))
let pin_mv = 1000*(v(testp) - v(testn))
let supply = v(vdd)
let bit2 = v(d2)
let bit1 = v(d1)
let bit0 = v(d0)
set wr_singlescale
set wr_vecnames
wrdata testmode.txt hold res_mv pin_mv supply bit2 bit1 bit0
.endc
.end
