* logic cells: clock phases, DAC drive and test mux
* supply
vdd vdd 0 {vdd}

* bench clocks through 50 ohm, period 100 ns
vph1 ph1_src 0 pulse(0 {vdd} 0 0.2n 0.2n 46.8n 100n)
vph1e ph1e_src 0 pulse(0 {vdd} 0 0.2n 0.2n 45.8n 100n)
vph2 ph2_src 0 pulse(0 {vdd} 50n 0.2n 0.2n 46.8n 100n)
xrph1 ph1_src ph1 sky130_fd_pr__res_generic_po w=2 l=2
xrph1e ph1e_src ph1e sky130_fd_pr__res_generic_po w=2 l=2
xrph2 ph2_src ph2 sky130_fd_pr__res_generic_po w=2 l=2

* HOLD from a flop on the PH2 rise, high from 250 ns to 450 ns
vhold hold_src 0 pwl(0 0 220n 0 220.2n {vdd} 420n {vdd} 420.2n 0)
xbhold hold_src 0 0 vdd vdd hold_d sky130_fd_sc_hd__buf_1
xhold ph2 hold_d 0 0 vdd vdd hold sky130_fd_sc_hd__dfxtp_1

* Comparator codes arrive 1.5 ns after PH1E falls, and forced codes come from
* flops on the PH2 rise as in test_seq. TEST flips in the middle of amplify at
* 775 ns and 875 ns so that UP1 and DN1 trade places while P2 is high.
vc1 c1_src 0 pwl(0 0 47.5n 0 47.7n {vdd} 147.5n {vdd} 147.7n 0 547.5n 0 547.7n {vdd} 747.5n {vdd} 747.7n 0)
vc2 c2_src 0 pwl(0 0 47.5n 0 47.7n {vdd} 147.5n {vdd} 147.7n 0 547.5n 0 547.7n {vdd} 647.5n {vdd} 647.7n 0)
vc3 c3_src 0 pwl(0 0 47.5n 0 47.7n {vdd} 147.5n {vdd} 147.7n 0 547.5n 0 547.7n {vdd} 647.5n {vdd} 647.7n 0)
vc4 c4_src 0 pwl(0 0 547.5n 0 547.7n {vdd} 647.5n {vdd} 647.7n 0)
vc5 c5_src 0 pwl(0 0 547.5n 0 547.7n {vdd} 647.5n {vdd} 647.7n 0)
vc6 c6_src 0 pwl(0 0 547.5n 0 547.7n {vdd} 647.5n {vdd} 647.7n 0)
vf1 f1_src 0 pwl(0 0 620n 0 620.2n {vdd})
vf2 f2_src 0 pwl(0 0 620n 0 620.2n {vdd} 820n {vdd} 820.2n 0)
vf3 f3_src 0 pwl(0 0 620n 0 620.2n {vdd} 720n {vdd} 720.2n 0)
vf4 f4_src 0 pwl(0 0 620n 0 620.2n {vdd} 720n {vdd} 720.2n 0)
vf5 f5_src 0 pwl(0 0 620n 0 620.2n {vdd} 720n {vdd} 720.2n 0)
vf6 f6_src 0 dc 0
vtest test_src 0 pwl(0 0 620n 0 620.2n {vdd} 775n {vdd} 775.2n 0 875n 0 875.2n {vdd})
xbc1 c1_src 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_1
xbc2 c2_src 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_1
xbc3 c3_src 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_1
xbc4 c4_src 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_1
xbc5 c5_src 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_1
xbc6 c6_src 0 0 vdd vdd c6 sky130_fd_sc_hd__buf_1
xbf1 f1_src 0 0 vdd vdd f1_d sky130_fd_sc_hd__buf_1
xff1 ph2 f1_d 0 0 vdd vdd f1 sky130_fd_sc_hd__dfxtp_1
xbf2 f2_src 0 0 vdd vdd f2_d sky130_fd_sc_hd__buf_1
xff2 ph2 f2_d 0 0 vdd vdd f2 sky130_fd_sc_hd__dfxtp_1
xbf3 f3_src 0 0 vdd vdd f3_d sky130_fd_sc_hd__buf_1
xff3 ph2 f3_d 0 0 vdd vdd f3 sky130_fd_sc_hd__dfxtp_1
xbf4 f4_src 0 0 vdd vdd f4_d sky130_fd_sc_hd__buf_1
xff4 ph2 f4_d 0 0 vdd vdd f4 sky130_fd_sc_hd__dfxtp_1
xbf5 f5_src 0 0 vdd vdd f5_d sky130_fd_sc_hd__buf_1
xff5 ph2 f5_d 0 0 vdd vdd f5 sky130_fd_sc_hd__dfxtp_1
xbf6 f6_src 0 0 vdd vdd f6_d sky130_fd_sc_hd__buf_1
xff6 ph2 f6_d 0 0 vdd vdd f6 sky130_fd_sc_hd__dfxtp_1
xbtest test_src 0 0 vdd vdd test sky130_fd_sc_hd__buf_1

* cells under test
xclk ph1 ph1e ph2 hold p1 p1b p1e p1eb p2 p2b vdd 0 clkgen
xdac c1 c2 c3 c4 c5 c6 f1 f2 f3 f4 f5 f6 test p2
+ up1 up2 up3 up4 up5 up6 upb1 upb2 upb3 upb4 upb5 upb6
+ dn1 dn2 dn3 dn4 dn5 dn6 dnb1 dnb2 dnb3 dnb4 dnb5 dnb6
+ d0 d1 d2 vdd 0 dac_logic

* phase loads: 1 pF on P1 and P1B, 0.3 pF on P1E, 0.1 pF on P1EB,
* 0.45 pF on P2 and P2B besides dac_logic
xlp1 0 p1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xlp1b 0 p1b sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xlp1e 0 p1e sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xlp1eb 0 p1eb sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xlp2 0 p2 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xlp2b 0 p2b sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* one reference switch gate on every UP, UPB, DN and DNB, about 35 fF
xlup1 0 up1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xlup2 0 up2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xlup3 0 up3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xlup4 0 up4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xlup5 0 up5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xlup6 0 up6 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xlupb1 0 upb1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xlupb2 0 upb2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xlupb3 0 upb3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xlupb4 0 upb4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xlupb5 0 upb5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xlupb6 0 upb6 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xldn1 0 dn1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xldn2 0 dn2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xldn3 0 dn3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xldn4 0 dn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xldn5 0 dn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xldn6 0 dn6 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xldnb1 0 dnb1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xldnb2 0 dnb2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xldnb3 0 dnb3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xldnb4 0 dnb4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xldnb5 0 dnb5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xldnb6 0 dnb6 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* output code into a pin buffer each
xld0 d0 0 0 vdd vdd d0_pin sky130_fd_sc_hd__buf_1
xld1 d1 0 0 vdd vdd d1_pin sky130_fd_sc_hd__buf_1
xld2 d2 0 0 vdd vdd d2_pin sky130_fd_sc_hd__buf_1

* Test mux: the residue steps by 0.4 V at 150 ns behind 1 kohm, an estimate of
* the OTA's closed-loop output, and the pins carry 10 pF each.
vresp resp_src 0 pwl(0 0.7 150n 0.7 150.2n 1.1)
vresn resn_src 0 pwl(0 1.1 150n 1.1 150.2n 0.7)
xrresp resp_src resp sky130_fd_pr__res_generic_po w=1 l=21
xrresn resn_src resn sky130_fd_pr__res_generic_po w=1 l=21
xlresp 0 resp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xlresn 0 resn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
vmuxsel mux_src 0 pwl(0 0 100n 0 100.2n {vdd})
xbmux mux_src 0 0 vdd vdd mux_test sky130_fd_sc_hd__buf_1
xmux resp resn testp testn mux_test vdd 0 testmux
xltp 0 testp sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xltn 0 testn sky130_fd_pr__cap_mim_m3_1 w=70 l=70

.save vdd p1 p1b p1e p1eb p2 p2b up1 dn1 up2 dn2 up3 dn3 up4 dn4 up5 dn5 up6 dn6
+ d0 d1 d2 resp testp

* KLU and steps of up to 1 ns run about four times faster than the sparse solver with
* 0.1 ns steps. The gap and code figures stay within 0.02 ns and exactly, while the UP and
* DN overlap reads about 14 mV in place of 3 mV.
.option klu

.control
tran 0.1n 1.2u 0 1n

let vlow = 0.1*v(vdd)[0]
let vhigh = 0.9*v(vdd)[0]
let vhalf = 0.5*v(vdd)[0]

* P2 rises after P1 and P1E fall (periods without HOLD)
let gap_min = 1
foreach n 1 2 5 6 7 8
  let tstart = $n*100n + 40n
  meas tran p1_off when v(p1)=$&vlow fall=1 td=$&tstart
  meas tran p1e_off when v(p1e)=$&vlow fall=1 td=$&tstart
  meas tran p2_on when v(p2)=$&vlow rise=1 td=$&tstart
  foreach gap p2_on-p1_off p2_on-p1e_off
    if $gap lt gap_min
      let gap_min = $gap
    end
  end
end

* P1 and P1E rise after P2 falls
foreach n 1 4 5 6 7
  let tstart = $n*100n + 90n
  meas tran p2_off when v(p2)=$&vlow fall=1 td=$&tstart
  meas tran p1_on when v(p1)=$&vlow rise=1 td=$&tstart
  meas tran p1e_on when v(p1e)=$&vlow rise=1 td=$&tstart
  foreach gap p1_on-p2_off p1e_on-p2_off
    if $gap lt gap_min
      let gap_min = $gap
    end
  end
end
let gap_min_ns = 1e9*gap_min
echo "gap_min_ns = $&gap_min_ns"

* P1E falls ahead of P1
let lead_min = 1
foreach n 1 2 5 6 7 8
  let tstart = $n*100n + 40n
  meas tran p1_half when v(p1)=$&vhalf fall=1 td=$&tstart
  meas tran p1e_half when v(p1e)=$&vhalf fall=1 td=$&tstart
  if p1_half - p1e_half lt lead_min
    let lead_min = p1_half - p1e_half
  end
end
let p1e_lead_ns = 1e9*lead_min
echo "p1e_lead_ns = $&p1e_lead_ns"

* overlap of any sampling phase with amplify, and of the PMOS phases
let sampling = (v(p1) gt v(p1e))*v(p1) + (v(p1) le v(p1e))*v(p1e)
let both_on = (v(p2) lt sampling)*v(p2) + (v(p2) ge sampling)*sampling
let both_on_b = (v(p1b) gt v(p2b))*(v(vdd) - v(p1b)) + (v(p1b) le v(p2b))*(v(vdd) - v(p2b))
meas tran phase_peak max both_on from=100n to=900n
meas tran phase_peak_b max both_on_b from=100n to=900n
if phase_peak_b gt phase_peak
  let phase_peak = phase_peak_b
end
let phase_overlap_mv = 1e3*phase_peak
echo "phase_overlap_mv = $&phase_overlap_mv"

* 10-90 edges of every phase in period 5
let edge_max = 0
foreach phase p1 p1b p1e p1eb p2 p2b
  meas tran edge_up trig v($phase) val=$&vlow rise=1 td=500n targ v($phase) val=$&vhigh rise=1 td=500n
  meas tran edge_down trig v($phase) val=$&vhigh fall=1 td=500n targ v($phase) val=$&vlow fall=1 td=500n
  foreach edge edge_up edge_down
    if $edge gt edge_max
      let edge_max = $edge
    end
  end
end
let edge_max_ns = 1e9*edge_max
echo "edge_max_ns = $&edge_max_ns"

* delay from P2 to the reference switches
meas tran dac_delay trig v(p2) val=$&vhalf rise=1 td=500n targ v(up1) val=$&vhalf rise=1 td=500n
let dac_delay_ns = 1e9*dac_delay
echo "dac_delay_ns = $&dac_delay_ns"

* UP1 and DN1 trade places while P2 is high
meas tran up1_off when v(up1)=$&vlow fall=1 td=770n
meas tran dn1_on when v(dn1)=$&vlow rise=1 td=770n
meas tran dn1_off when v(dn1)=$&vlow fall=1 td=870n
meas tran up1_on when v(up1)=$&vlow rise=1 td=870n
let updn_gap = dn1_on - up1_off
if up1_on - dn1_off lt updn_gap
  let updn_gap = up1_on - dn1_off
end
let updn_gap_ns = 1e9*updn_gap
echo "updn_gap_ns = $&updn_gap_ns"

* overlap of UP and DN in any unit
let updn_peak = 0
foreach j 1 2 3 4 5 6
  let both_unit = (v(up$j) lt v(dn$j))*v(up$j) + (v(up$j) ge v(dn$j))*v(dn$j)
  meas tran unit_peak max both_unit from=100n to=900n
  if unit_peak gt updn_peak
    let updn_peak = unit_peak
  end
end
let updn_overlap_mv = 1e3*updn_peak
echo "updn_overlap_mv = $&updn_overlap_mv"

* output code late in amplify, against the codes applied
let d_errors = 0
let index = 0
compose d_expected values 3 0 0 6 5 2 0 1
foreach t 96 296 496 596 696 770 870 896
  let time_at = $t*1n
  meas tran bit0 find v(d0) at=$&time_at
  meas tran bit1 find v(d1) at=$&time_at
  meas tran bit2 find v(d2) at=$&time_at
  let code = (bit0 gt vhalf) + 2*(bit1 gt vhalf) + 4*(bit2 gt vhalf)
  echo "d_at_$t = $&code"
  if code ne d_expected[index]
    let d_errors = d_errors + 1
  end
  let index = index + 1
end
echo "d_errors = $&d_errors"

* test pin settling after the 0.4 V residue step, 1 us after it
let pin_err = v(resp) - v(testp)
meas tran pin_err_end find pin_err at=1150n
meas tran pin_settle when pin_err=100u fall=1 td=150n
let mux_err_uv = 1e6*abs(pin_err_end)
let mux_settle_ns = 1e9*(pin_settle - 150n)
echo "mux_err_uv = $&mux_err_uv"
echo "mux_settle_ns = $&mux_settle_ns"
.endc
.end
