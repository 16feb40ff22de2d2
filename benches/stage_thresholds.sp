* Sub-ADC thresholds by bisection
.include $ROOT/netlist/subadc.spice

* supply, references through 20 ohm
vdd vdd 0 {vdd}
vrefp refp_src 0 1.15
vrefn refn_src 0 0.65
xrrefp refp_src refp sky130_fd_pr__res_generic_po w=5 l=2
xrrefn refn_src refn sky130_fd_pr__res_generic_po w=5 l=2

* clock through 50 ohm and two kit inverters, high from 46 ns to 100 ns
vclk clk_src 0 pulse(0 {vdd} 46n 0.2n 0.2n 53.6n 100n)
xrclk clk_src clk_in sky130_fd_pr__res_generic_po w=2 l=2
xclkn clk_in 0 0 vdd vdd clkn sky130_fd_sc_hd__inv_4
xclk clkn 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4

* Step the input at 60 ns into each period. Conversions 0 and 1 settle the latches at zero
* input, and conversion j + 1 tries comparator j at its own trial level.
.param try1=-0.3125 try2=-0.1875 try3=-0.0625 try4=0.0625 try5=0.1875 try6=0.3125
.func xseq(n) {(n == 2)*try1 + (n == 3)*try2 + (n == 4)*try3 + (n == 5)*try4 + (n == 6)*try5 + (n == 7)*try6}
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
xdut vinp vinn refp refn clk vcm c1 c2 c3 c4 c5 c6 vdd 0 subadc
xld1 c1 0 0 vdd vdd c1_load sky130_fd_sc_hd__inv_1
xld2 c2 0 0 vdd vdd c2_load sky130_fd_sc_hd__inv_1
xld3 c3 0 0 vdd vdd c3_load sky130_fd_sc_hd__inv_1
xld4 c4 0 0 vdd vdd c4_load sky130_fd_sc_hd__inv_1
xld5 c5 0 0 vdd vdd c5_load sky130_fd_sc_hd__inv_1
xld6 c6 0 0 vdd vdd c6_load sky130_fd_sc_hd__inv_1

.save vdd vinp vinn refp refn c1 c2 c3 c4 c5 c6
.control
set num_threads=1

* Bisect every threshold at once over +-0.7 V, one trial each in every run of eight
* conversions. Twelve runs leave a bracket of 0.34 mV. The brackets live in the constant
* plot, which every run can read.
setplot const
foreach unit 1 2 3 4 5 6
  let low$unit = -0.7
  let high$unit = 0.7
end
foreach step 1 2 3 4 5 6 7 8 9 10 11 12
  foreach unit 1 2 3 4 5 6
    let middle = (low$unit + high$unit) / 2
    alterparam try$unit = $&middle
  end
  reset
  tran 0.5n 800n 0 2n
  let half = v(vdd)[0] / 2
  foreach unit 1 2 3 4 5 6
    let tjudge = $unit * 100e-9 + 196e-9
    meas tran decided find v(c$unit) at=$&tjudge
    let middle = (low$unit + high$unit) / 2
    if decided > half
      let const.high$unit = middle
    else
      let const.low$unit = middle
    end
  end
end

* print each threshold as the middle of its last bracket
foreach unit 1 2 3 4 5 6
  let threshold = 1000 * (low$unit + high$unit) / 2
  echo "thr$unit = $&threshold"
end
.endc
.end
