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

* Step the input at 60 ns into each period. Conversion 0 settles the latches at zero input,
* and conversion j tries comparator j at the level of its own source, which the search
* alters between runs without a reset.
vtry1 try1 0 -0.3125
vtry2 try2 0 -0.1875
vtry3 try3 0 -0.0625
vtry4 try4 0 0.0625
vtry5 try5 0 0.1875
vtry6 try6 0 0.3125
.func xseq(n) {(n == 1)*v(try1) + (n == 2)*v(try2) + (n == 3)*v(try3) + (n == 4)*v(try4) + (n == 5)*v(try5) + (n == 6)*v(try6)}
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

* Bisect every threshold at once within 40 mV of its ideal level, one trial each in every
* run of seven conversions. Eight runs leave a bracket of 0.31 mV. The brackets live in the
* constant plot, which every run can read.
setplot const
foreach unit 1 2 3 4 5 6
  let ideal$unit = (2 * $unit - 7) * 0.0625
  let low$unit = ideal$unit - 0.04
  let high$unit = ideal$unit + 0.04
  let wide$unit = 0
end
let last = 0
foreach step 1 2 3 4 5 6 7 8
  foreach unit 1 2 3 4 5 6
    let middle = (low$unit + high$unit) / 2
    alter vtry$unit dc = $&middle
  end
  tran 0.5n 700n 0 2n
  let half = v(vdd)[0] / 2
  foreach unit 1 2 3 4 5 6
    let tjudge = $unit * 100e-9 + 96e-9
    meas tran decided find v(c$unit) at=$&tjudge
    let middle = (low$unit + high$unit) / 2
    if decided > half
      let const.high$unit = middle
    else
      let const.low$unit = middle
    end
  end
end

* A bracket that kept one of its ends never saw both decisions, so its comparator may lie
* outside it. Search those comparators again over +-0.7 V in twelve runs, which end after
* the last of their trials.
foreach unit 1 2 3 4 5 6
  let const.wide$unit = (low$unit lt ideal$unit - 0.0399) or (high$unit gt ideal$unit + 0.0399)
  if wide$unit
    echo "comparator $unit did not flip within 40 mV of its ideal threshold, searching +-0.7 V"
    let const.low$unit = -0.7
    let const.high$unit = 0.7
    let const.last = $unit
  end
end
if last > 0
  let tstop = last * 100e-9 + 100e-9
  set tstop = $&tstop
  foreach step 1 2 3 4 5 6 7 8 9 10 11 12
    foreach unit 1 2 3 4 5 6
      let middle = (low$unit + high$unit) / 2
      alter vtry$unit dc = $&middle
    end
    tran 0.5n $tstop 0 2n
    let half = v(vdd)[0] / 2
    foreach unit 1 2 3 4 5 6
      if wide$unit
        let tjudge = $unit * 100e-9 + 96e-9
        meas tran decided find v(c$unit) at=$&tjudge
        let middle = (low$unit + high$unit) / 2
        if decided > half
          let const.high$unit = middle
        else
          let const.low$unit = middle
        end
      end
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
