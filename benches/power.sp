* armstage power: core supply over 20 conversions of a full-scale sine
.include $ROOT/netlist/mdac_core.spice
.include $ROOT/netlist/subadc.spice
.include $ROOT/netlist/armstage_core.spice
.include $ROOT/benches/stage_pins.inc

* enable
ven en 0 {vdd}

* full-scale sine, 1 Vpp differential, one period over the 20 judged conversions
vinp vinp_src 0 sin(0.9 0.25 500k 200n)
vinn vinn_src 0 sin(0.9 -0.25 500k 200n)
xrinp vinp_src vinp sky130_fd_pr__res_generic_po w=1 l=2
xrinn vinn_src vinn sky130_fd_pr__res_generic_po w=1 l=2

xdut vdd 0 vinp vinn refp refn resp resn testp testn ph1 ph1e ph2
+ d2 d1 d0 en low trim1 trim0 low low low low low low low armstage_core

* The CMFB node is reached only by capacitors, so .op leaves it anywhere. Start it at the
* load replica's gate voltage VBP from a first operating point, where the loop settles.
.param cmfb_start=0.6
.ic v(xdut.cmfb)={cmfb_start} v(resp)=0.9 v(resn)=0.9

.save vdd i(vdd) xdut.vcmi xdut.vbp
* Damp the trapezoidal rule: undamped, the input pins behind their source resistors ring by
* +-0.4 mV from one time point to the next, which would pass for sampled input.
.option xmu=0.4

* KLU and steps of up to 5 ns run the stage faster than the sparse solver with 1 ns steps,
* and the figures stay within their numerical noise. Device bypass is left off, because
* it spreads the residue error of the function bench by several tenths of a millivolt.
.option klu

.control
op
let vbp_op = v(xdut.vbp)
alterparam cmfb_start = $&vbp_op
reset
tran 1n 2.2u 0 5n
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
