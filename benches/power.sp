* armstage power: core supply over 20 conversions of a full-scale sine
.include $ROOT/netlist/mdac_core.spice
.include $ROOT/netlist/subadc.spice
.include $ROOT/netlist/armstage_core.spice

* core supply alone; static pins and references from their own sources
vdd vdd 0 {vdd}
ven en 0 {vdd}
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 0
vlow low 0 0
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

* full-scale sine, 1 Vpp differential, one period over the 20 judged conversions
vinp vinp_src 0 sin(0.9 0.25 500k 200n)
vinn vinn_src 0 sin(0.9 -0.25 500k 200n)
xrinp vinp_src vinp sky130_fd_pr__res_generic_po w=1 l=2
xrinn vinn_src vinn sky130_fd_pr__res_generic_po w=1 l=2

xdut vdd 0 vinp vinn refp refn resp resn testp testn ph1 ph1e ph2
+ d2 d1 d0 en low trim1 trim0 low low low low low low low armstage_core

* next stage and test pin loads
xcresp 0 resp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcresn 0 resn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xctestp 0 testp sky130_fd_pr__cap_mim_m3_1 w=31.3 l=31.3 m=5
xctestn 0 testn sky130_fd_pr__cap_mim_m3_1 w=31.3 l=31.3 m=5
xld0 d0 0 0 vload vload d0_load sky130_fd_sc_hd__inv_1
xld1 d1 0 0 vload vload d1_load sky130_fd_sc_hd__inv_1
xld2 d2 0 0 vload vload d2_load sky130_fd_sc_hd__inv_1

* The CMFB node is reached only by capacitors, so .op leaves it anywhere. Start it at the
* load replica's gate voltage VBP from a first operating point, where the loop settles.
.param cmfb_start=0.6
.ic v(xdut.cmfb)={cmfb_start} v(resp)=0.9 v(resn)=0.9

.save vdd i(vdd) xdut.vcmi xdut.vbp
* Damp the trapezoidal rule: undamped, the input pins behind their source resistors ring by
* +-0.4 mV from one time point to the next, which would pass for sampled input.
.option xmu=0.4

.control
op
let vbp_op = v(xdut.vbp)
alterparam cmfb_start = $&vbp_op
reset
tran 1n 2.2u
meas tran vcmi_start find v(xdut.vcmi) at=40n
meas tran idd_avg avg i(vdd) from=200n to=2.2u
let power_uw = -1e6*idd_avg*v(vdd)[0]
echo "bias check: VCMI $&vcmi_start V, judged against 0.5 to 0.85 V"
* no figure from a stage whose bias did not start
if vcmi_start > 0.5
  if vcmi_start < 0.85
    echo "power_uw = $&power_uw"
  end
end
.endc
.end
