* Stage staircase at 10 MS/s

* enable
ven en 0 {vdd}

* staircase from -502 to +502 mV, one step a conversion
* Each step starts with the PH2 rise, 50 ns into a period, with a 0.2 ns edge, so its time
* points fall among those of the clock edge. Conversions 0 to 2 see -502 mV.
.param xstart=-0.502 xstep={1.004/(steps - 1)}
.csparam steps={steps}
vedge edge 0 pulse(0 1 50n 0.2n 0.2n 1n 100n)
redge edge 0 1k
bstep level 0 v = floor(time/100n - 0.5) + min(max((time/100n - 0.5 - floor(time/100n - 0.5))/0.002, 0), 1)
rlevel level 0 1k
bvinp vinp_src 0 v = 0.9 + 0.5*(xstart + xstep*max(v(level) - 2, 0))
bvinn vinn_src 0 v = 0.9 - 0.5*(xstart + xstep*max(v(level) - 2, 0))
xrinp vinp_src vinp sky130_fd_pr__res_generic_po w=1 l=2
xrinn vinn_src vinn sky130_fd_pr__res_generic_po w=1 l=2

* stage, normal mode
xdut vdd 0 vinp vinn refp refn resp resn testp testn ph1 ph1e ph2
+ d2 d1 d0 en low trim1 trim0 low low low low low low low armstage_core

* The CMFB node is reached only by capacitors, so .op leaves it anywhere. Start it at the
* load replica's gate voltage VBP from a first operating point, where the loop settles.
.param cmfb_start=0.6
.ic v(xdut.cmfb)={cmfb_start} v(resp)=0.9 v(resn)=0.9

.save vdd vinp vinn resp resn refp refn d0 d1 d2 xdut.vcmi xdut.vbp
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
let vcmi_dc_mv = 1000*v(xdut.vcmi)
echo "vcmi_dc_mv = $&vcmi_dc_mv"
alterparam cmfb_start = $&vbp_op
reset
let tstop = (steps + 2) * 100e-9
tran 1n $&tstop 0 5n

* check the bias before judging
meas tran vcmi_start find v(xdut.vcmi) at=40n
meas tran resp_start find v(resp) at=96n
meas tran resn_start find v(resn) at=96n
let cm_start = (resp_start + resn_start)/2
let vdd_v = v(vdd)[0]
echo "bias check: VCMI $&vcmi_start V, output CM $&cm_start V at the first residue"

* one record per conversion, input at the fall of PH1E, the rest at 96 ns
* Measures interpolate between time points, so none of them straddles a clock edge.
let vin = v(vinp) - v(vinn)
let vres = v(resp) - v(resn)
let vref = v(refp) - v(refn)
let vout_cm = (v(resp) + v(resn))/2
echo "# n x_mv res_mv vref_mv d2 d1 d0 vdd vcmi cm" > conversions.txt
echo "# n vcmi_mv cm_mv, VCMI at the fall of PH1E and output CM at 96 ns" > common_mode.txt
let n = 0
while n < steps + 2
  let tsample = n*100e-9 + 46e-9
  let tresidue = n*100e-9 + 96e-9
  meas tran xs find vin at=$&tsample
  meas tran rs find vres at=$&tresidue
  meas tran vs find vref at=$&tresidue
  meas tran bit2 find v(d2) at=$&tresidue
  meas tran bit1 find v(d1) at=$&tresidue
  meas tran bit0 find v(d0) at=$&tresidue
  meas tran vcmi_sample find v(xdut.vcmi) at=$&tsample
  meas tran cm_residue find vout_cm at=$&tresidue
  let x_mv = 1000*xs
  let res_mv = 1000*rs
  let vref_mv = 1000*vs
  let vcmi_mv = 1000*vcmi_sample
  let cm_mv = 1000*cm_residue
  echo "$&n $&x_mv $&res_mv $&vref_mv $&bit2 $&bit1 $&bit0 $&vdd_v $&vcmi_start $&cm_start" >> conversions.txt
  echo "$&n $&vcmi_mv $&cm_mv" >> common_mode.txt
  let n = n + 1
end
.endc
.end
