* sub-ADC thresholds and decision time
.include $ROOT/netlist/subadc.spice

* supply, the sub-ADC on its own source for its power
vdd vdd 0 {vdd}
vsub vsub 0 {vdd}

* references through 20 ohm
vrefp refp_src 0 1.15
vrefn refn_src 0 0.65
xrrefp refp_src refp sky130_fd_pr__res_generic_po w=5 l=2
xrrefn refn_src refn sky130_fd_pr__res_generic_po w=5 l=2

* clock through 50 ohm into a kit buffer, high from 46 ns to 100 ns
vclk clk_src 0 pulse(0 {vdd} 46n 0.2n 0.2n 53.6n 100n)
xrclk clk_src clk_in sky130_fd_pr__res_generic_po w=2 l=2
xbuf clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_8

* input sequence, one value a conversion, stepped at 60 ns with a 0.2 ns edge
* Conversions 0 and 1 settle the latches. Conversions 2 to 19 step each threshold
* by -20, +20 and -20 mV for the decision time. From conversion 20 each threshold
* gets a 1 mV staircase over +-20 mV, 41 conversions each.
.param vrefnom=0.5 overdrive=0.02 halfspan=20 step=0.001
.func center(j) {(2*j - 7)*vrefnom/8}
.func xdecide(n) {center(floor((n - 2)/3) + 1) + overdrive*(2*(abs(n - 3 - 3*floor((n - 2)/3)) < 0.5) - 1)}
.func xramp(n) {center(floor((n - 20)/41) + 1) + ((n - 20) - 41*floor((n - 20)/41) - halfspan)*step}
.func xseq(n) {(n >= 2)*(n < 20)*xdecide(n) + (n >= 20)*xramp(n)}
bstep level 0 v = floor(time/100n - 0.6) + min(max((time/100n - 0.6 - floor(time/100n - 0.6))/0.002, 0), 1)
rlevel level 0 1k
bvinp vinp_src 0 v = 0.9 + 0.5*(xseq(floor(v(level))) + (v(level) - floor(v(level)))*(xseq(floor(v(level)) + 1) - xseq(floor(v(level)))))
bvinn vinn_src 0 v = 0.9 - 0.5*(xseq(floor(v(level))) + (v(level) - floor(v(level)))*(xseq(floor(v(level)) + 1) - xseq(floor(v(level)))))

* inputs through 100 ohm into the MDAC's sampling array
xrinp vinp_src vinp sky130_fd_pr__res_generic_po w=1 l=2
xrinn vinn_src vinn sky130_fd_pr__res_generic_po w=1 l=2
xcinp 0 vinp sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3
xcinn 0 vinn sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3

* sub-ADC, each output into one gate of the code mux
xdut vinp vinn refp refn clk vcm c1 c2 c3 c4 c5 c6 vsub 0 subadc
xld1 c1 0 0 vdd vdd c1_load sky130_fd_sc_hd__inv_1
xld2 c2 0 0 vdd vdd c2_load sky130_fd_sc_hd__inv_1
xld3 c3 0 0 vdd vdd c3_load sky130_fd_sc_hd__inv_1
xld4 c4 0 0 vdd vdd c4_load sky130_fd_sc_hd__inv_1
xld5 c5 0 0 vdd vdd c5_load sky130_fd_sc_hd__inv_1
xld6 c6 0 0 vdd vdd c6_load sky130_fd_sc_hd__inv_1

.save vdd vinp vinn refp refn clk c1 c2 c3 c4 c5 c6 vsub#branch
.control
tran 1n 26.6u

* decision time at 20 mV overdrive, both edges of every comparator
let vhalf = v(vdd)[0]/2
let decide_ns = 0
foreach j 1 2 3 4 5 6
  let tup = 3*$j*100n + 40n
  let tdown = tup + 100n
  meas tran up trig v(clk) val=$&vhalf rise=1 td=$&tup targ v(c$j) val=$&vhalf rise=1 td=$&tup
  meas tran down trig v(clk) val=$&vhalf rise=1 td=$&tdown targ v(c$j) val=$&vhalf fall=1 td=$&tdown
  if 1e9*up > decide_ns
    let decide_ns = 1e9*up
  end
  if 1e9*down > decide_ns
    let decide_ns = 1e9*down
  end
end
echo "decide_ns = $&decide_ns"

* power of the six comparators over the ramps
meas tran isub avg i(vsub) from=2u to=26.6u
let subadc_power_uw = -1e6*isub*v(vdd)[0]
echo "subadc_power_uw = $&subadc_power_uw"

* one record per conversion, input at the clock edge, outputs at 96 ns
linearize
echo "# n x_mv vref_mv vdd c1 c2 c3 c4 c5 c6" > thresholds.txt
let n = 0
while n < 266
  let isample = n*100 + 46
  let ijudge = n*100 + 96
  let x_mv = 1000*(v(vinp)[isample] - v(vinn)[isample])
  let vref_mv = 1000*(v(refp)[isample] - v(refn)[isample])
  let supply = v(vdd)[isample]
  let out1 = v(c1)[ijudge]
  let out2 = v(c2)[ijudge]
  let out3 = v(c3)[ijudge]
  let out4 = v(c4)[ijudge]
  let out5 = v(c5)[ijudge]
  let out6 = v(c6)[ijudge]
  echo "$&n $&x_mv $&vref_mv $&supply $&out1 $&out2 $&out3 $&out4 $&out5 $&out6" >> thresholds.txt
  let n = n + 1
end
.endc
.end
