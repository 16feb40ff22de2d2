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

* Step the input at 60 ns into each period with a 0.2 ns edge. In the decision run
* (bisect=0), conversions 0 and 1 settle the latches at zero input and conversions 2 to 19
* step each threshold by -20, +20 and -20 mV. In a bisection run (bisect=1), conversion 0
* settles and conversion j tries comparator j at its own trial level.
.param bisect=0 vrefnom=0.5 overdrive=0.02
.param try1=-0.3125 try2=-0.1875 try3=-0.0625 try4=0.0625 try5=0.1875 try6=0.3125
.func center(j) {(2*j - 7)*vrefnom/8}
.func xdecide(n) {center(floor((n - 2)/3) + 1) + overdrive*(2*(abs(n - 3 - 3*floor((n - 2)/3)) < 0.5) - 1)}
.func xtry(n) {(n == 1)*try1 + (n == 2)*try2 + (n == 3)*try3 + (n == 4)*try4 + (n == 5)*try5 + (n == 6)*try6}
.func xseq(n) {(1 - bisect)*(n >= 2)*(n < 20)*xdecide(n) + bisect*xtry(n)}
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
set num_threads=1

* run the decision-time sequence
tran 1n 2u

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

* power of the six comparators over the decision-time conversions
meas tran isub avg i(vsub) from=200n to=2u
let subadc_power_uw = -1e6*isub*v(vdd)[0]
echo "subadc_power_uw = $&subadc_power_uw"

* Write one record per conversion, the input at the clock edge and the outputs at 96 ns.
* The file keeps the records of every run, numbered on from one run to the next.
linearize
echo "# n x_mv vref_mv vdd c1 c2 c3 c4 c5 c6" > thresholds.txt
let record = 0
let conversion = 0
while conversion < 20
  let isample = conversion*100 + 46
  let ijudge = conversion*100 + 96
  let x_mv = 1000*(v(vinp)[isample] - v(vinn)[isample])
  let vref_mv = 1000*(v(refp)[isample] - v(refn)[isample])
  let supply = v(vdd)[isample]
  let out1 = v(c1)[ijudge]
  let out2 = v(c2)[ijudge]
  let out3 = v(c3)[ijudge]
  let out4 = v(c4)[ijudge]
  let out5 = v(c5)[ijudge]
  let out6 = v(c6)[ijudge]
  echo "$&record $&x_mv $&vref_mv $&supply $&out1 $&out2 $&out3 $&out4 $&out5 $&out6" >> thresholds.txt
  let record = record + 1
  let conversion = conversion + 1
end
set records = $&record

* Bisect every threshold at once, one trial each in every run of seven conversions. The
* decision steps have already tried each comparator 20 mV below and above its ideal level, so
* when every comparator decided 0 below and 1 above, seven runs bisect those 40 mV brackets
* to 0.31 mV. Otherwise every comparator is searched over +-0.7 V in twelve runs, which leave
* 0.34 mV, so a threshold far from its ideal level is still found. The brackets live in the
* constant plot, which every run can read.
let half = v(vdd)[0] / 2
set inside = 1
foreach unit 1 2 3 4 5 6
  let ibelow = (3*$unit - 1)*100 + 96
  let iabove = ibelow + 100
  let iagain = ibelow + 200
  if (v(c$unit)[ibelow] > half) or (v(c$unit)[iabove] < half) or (v(c$unit)[iagain] > half)
    set inside = 0
  end
end
alterparam bisect = 1
setplot const
if $inside = 1
  echo "every threshold within 20 mV of its ideal level, bisecting those brackets"
  let runs = 7
  foreach unit 1 2 3 4 5 6
    let low$unit = (2*$unit - 7)/16 - 0.02
    let high$unit = (2*$unit - 7)/16 + 0.02
  end
else
  echo "a threshold lies over 20 mV from its ideal level, bisecting over +-0.7 V"
  let runs = 12
  foreach unit 1 2 3 4 5 6
    let low$unit = -0.7
    let high$unit = 0.7
  end
end
let run = 0
while run < runs
  foreach unit 1 2 3 4 5 6
    let middle = (low$unit + high$unit) / 2
    alterparam try$unit = $&middle
  end
  reset
  tran 1n 700n
  linearize

  * record conversions 1 to 6
  let record = $records
  let conversion = 1
  while conversion < 7
    let isample = conversion*100 + 46
    let ijudge = conversion*100 + 96
    let x_mv = 1000*(v(vinp)[isample] - v(vinn)[isample])
    let vref_mv = 1000*(v(refp)[isample] - v(refn)[isample])
    let supply = v(vdd)[isample]
    let out1 = v(c1)[ijudge]
    let out2 = v(c2)[ijudge]
    let out3 = v(c3)[ijudge]
    let out4 = v(c4)[ijudge]
    let out5 = v(c5)[ijudge]
    let out6 = v(c6)[ijudge]
    echo "$&record $&x_mv $&vref_mv $&supply $&out1 $&out2 $&out3 $&out4 $&out5 $&out6" >> thresholds.txt
    let record = record + 1
    let conversion = conversion + 1
  end
  set records = $&record

  * move each bracket by its own comparator's decision
  let half = v(vdd)[0] / 2
  foreach unit 1 2 3 4 5 6
    let ijudge = $unit*100 + 96
    let decided = v(c$unit)[ijudge]
    let middle = (low$unit + high$unit) / 2
    if decided > half
      let const.high$unit = middle
    else
      let const.low$unit = middle
    end
  end
  let const.run = run + 1
end
.endc
.end
