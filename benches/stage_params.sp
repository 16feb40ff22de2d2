* Stage model parameters of the MDAC core
.include $ROOT/netlist/mdac_core.spice

* The bias generator is not drawn yet, so this deck takes its schematic.
.include $ROOT/build/netlist/bias.spice

* supplies, references through 20 ohm, VCM ladder and bias
.include $ROOT/benches/core_pins.inc

* Drive the bench clocks through 50 ohm into the stage's own phase generator. Conversion 0
* settles the loops, conversion 1 steps the residue to +500 mV in a long amplify phase, and
* conversion 2 holds a zero input in amplify to the end. At DC the phases hold amplify,
* until the control section alters them to sampling with the top plates open.
vph1 ph1_src 0 dc 0 pwl(0 {vdd} 47n {vdd} 47.2n 0 100n 0 100.2n {vdd} 147n {vdd} 147.2n 0 500n 0 500.2n {vdd} 547n {vdd} 547.2n 0)
vph1e ph1e_src 0 dc 0 pwl(0 {vdd} 46n {vdd} 46.2n 0 100n 0 100.2n {vdd} 146n {vdd} 146.2n 0 500n 0 500.2n {vdd} 546n {vdd} 546.2n 0)
vph2 ph2_src 0 dc {vdd} pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 400n {vdd} 400.2n 0 550n 0 550.2n {vdd})
xrph1 ph1_src ph1_in sky130_fd_pr__res_generic_po w=2 l=2
xrph1e ph1e_src ph1e_in sky130_fd_pr__res_generic_po w=2 l=2
xrph2 ph2_src ph2_in sky130_fd_pr__res_generic_po w=2 l=2
vhold hold 0 0
xclk ph1_in ph1e_in ph2_in hold ph1 ph1b ph1e ph1eb ph2 ph2b vdd 0 clkgen

* Force the DAC code through the stage's code mux in test mode, so the reference switches
* turn on with the stage's own timing. The transient takes code 0, and the unit weights
* alter each unit's source.
vtest test 0 {vdd}
vf1 f1 0 {vdd}
vf2 f2 0 {vdd}
vf3 f3 0 {vdd}
vf4 f4 0 0
vf5 f5 0 0
vf6 f6 0 0
xdac low low low low low low f1 f2 f3 f4 f5 f6 test ph2
+ up1 up2 up3 up4 up5 up6 upb1 upb2 upb3 upb4 upb5 upb6
+ dn1 dn2 dn3 dn4 dn5 dn6 dnb1 dnb2 dnb3 dnb4 dnb5 dnb6
+ d0 d1 d2 vdd 0 dac_logic

* Step the input through 100 ohm, 60 ns into the first period: +125 mV at code 0 for a
* residue of +500 mV in conversion 1, then zero for the offset and the held operating point.
vinp vinp_src 0 dc 0.9 pwl(0 0.9 60n 0.9 60.2n 0.9625 420n 0.9625 420.2n 0.9)
vinn vinn_src 0 dc 0.9 pwl(0 0.9 60n 0.9 60.2n 0.8375 420n 0.8375 420.2n 0.9)
xrinp vinp_src vinp sky130_fd_pr__res_generic_po w=1 l=2
xrinn vinn_src vinn sky130_fd_pr__res_generic_po w=1 l=2

* break both loops between the OTA outputs and the feedback side
xdut vinp vinn outp outn resp resn sp sn cmfb refp refn vcmi vcm
+ ph1 ph1b ph1e ph2 ph2b
+ up1 up2 up3 up4 up5 up6 upb1 upb2 upb3 upb4 upb5 upb6
+ dn1 dn2 dn3 dn4 dn5 dn6 dnb1 dnb2 dnb3 dnb4 dnb5 dnb6
+ vbn vcp vbp vdd_core 0 mdac_core
vprobep resp outp dc 0 ac 0
vproben resn outn dc 0 ac 0
iprobep 0 resp dc 0 ac 0
iproben 0 resn dc 0 ac 0

* Load the residue as in the stage: the next stage, 0.5 pF per side, and the test mux,
* off, with its 10 pF test pins. The mux adds a few percent to the load, which shows in the
* settling at the slow corners.
xclp 0 resp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcln 0 resn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xmux resp resn testp testn low vdd 0 testmux
xctestp 0 testp sky130_fd_pr__cap_mim_m3_1 w=31.3 l=31.3 m=5
xctestn 0 testn sky130_fd_pr__cap_mim_m3_1 w=31.3 l=31.3 m=5

* hold the floating nodes at DC only
vhsp hsp 0 dc 0.73 ac 0
vhsn hsn 0 dc 0.73 ac 0
vhcm hcm 0 0.6
lhsp hsp sp 1meg
lhsn hsn sn 1meg
lhcm hcm cmfb 1meg

* Start the residue at VCM, so the CMFB capacitors begin with their settled charge.
.ic v(resp)=0.9 v(resn)=0.9
* KLU from the first operating point on: with the sparse solver, that point failed to
* converge in one mismatch sample of the model's sweep. A 1 Tohm shunt on every node lets
* each operating point converge in a short dynamic gmin stepping in place of 5 to 8 s of
* true gmin stepping, and leaks about a picoampere. Newton's method from the initial guess
* still fails at these tolerances, so every point skips it (noopiter) and starts with the
* stepping, which reaches the same point.
.options klu reltol=1e-6 vntol=1e-9 abstol=1e-15 rshunt=1e12 noopiter

* Damp the trapezoidal rule as the stage benches do, because undamped the input pins ring
* by tenths of a millivolt from one time point to the next.
.option xmu=0.4

.control
set num_threads=1
save vdd vcmi vbp sp sn cmfb resp resn outp outn refp refn vddcore#branch vprobep#branch vproben#branch lhsp#branch lhsn#branch vinp#branch vinn#branch

* Start the holds at VCMI and VBP from a first operating point. A point that fails leaves
* no vector behind, so the marker set before it stays and the deck stops.
let vbp_op = -1
op
let vbp_op = v(vbp)
if vbp_op < 0
  echo "the first operating point did not converge, no parameters"
  quit 1
end
let vcmi_op = v(vcmi)
let vdd_op = v(vdd)
set vcmi_dc = $&vcmi_op
set vdd_dc = $&vdd_op
alter vhcm dc = $&vbp_op
alter vhsp dc = $&vcmi_op
alter vhsn dc = $&vcmi_op

* Run the three conversions. The transient runs on KLU at looser tolerances, because the
* tight ones stall it at the clock edges.
option reltol=1e-4 vntol=1e-7 abstol=1e-13
tran 1n 900n 0 5n

* Read the step against its settled value, at the judging time (96 ns into the period) and
* 10 ns before it
let vres = v(resp) - v(resn)
meas tran step_final find vres at=396n
meas tran step_86 find vres at=186n
meas tran step_96 find vres at=196n
let step_final_mv = 1000 * step_final
let step_err_86_mv = 1000 * (step_86 - step_final)
let step_err_96_mv = 1000 * (step_96 - step_final)
echo "step_final_mv = $&step_final_mv"
echo "step_err_86_mv = $&step_err_86_mv"
echo "step_err_96_mv = $&step_err_96_mv"

* read the held nodes at the end
let tjudge = 896e-9
meas tran tr_sp find v(sp) at=$&tjudge
meas tran tr_sn find v(sn) at=$&tjudge
meas tran tr_cmfb find v(cmfb) at=$&tjudge
* Average the supply current, because a source current rings from one time point to the next.
let tstart = tjudge - 36e-9
meas tran tr_idd avg i(vddcore) from=$&tstart to=$&tjudge
meas tran tr_resp find v(resp) at=$&tjudge
meas tran tr_resn find v(resn) at=$&tjudge
let tr_ocm = (tr_resp + tr_resn) / 2
set idd_tran = $&tr_idd
set ocm_tran = $&tr_ocm
set tran_plot = $curplot
setplot const
let hold_sp = {$tran_plot}.tr_sp
let hold_sn = {$tran_plot}.tr_sn
setplot $tran_plot

* Hold those nodes, back at the tight tolerances, which every analysis below keeps.
* Pass the holds as vectors of the current plot, because $& keeps six digits and would
* round SN - SP to 1 uV, which A0 turns into up to 15 mV of held residue. alter finds no
* vector of the constant plot.
let sp_now = hold_sp
let sn_now = hold_sn
alter vhsp dc = sp_now
alter vhsn dc = sn_now
alter vhcm dc = $&tr_cmfb
option reltol=1e-6 vntol=1e-9 abstol=1e-15

op
let idd_core_ua = -i(vddcore) * 1e6
let idd_core_tran_ua = -1e6 * $idd_tran
let ocm_mv = (v(resp) + v(resn)) / 2 * 1000
let ocm_tran_mv = $ocm_tran * 1000
let res_held_mv = (v(resp) - v(resn)) * 1000
echo "idd_core_ua = $&idd_core_ua"
echo "idd_core_tran_ua = $&idd_core_tran_ua"
echo "ocm_mv = $&ocm_mv"
echo "ocm_tran_mv = $&ocm_tran_mv"
echo "res_held_mv = $&res_held_mv"
set res_held = $&res_held_mv
let op_ok = (abs(idd_core_ua / idd_core_tran_ua - 1) lt 0.02) and (abs(ocm_mv / ocm_tran_mv - 1) lt 0.02)
if op_ok = 0
  echo "operating point differs from the transient by over 2 %, no parameters"
  quit 1
end

* Drive the OTA outputs through the probe for its own gain, OUTP - OUTN over SN - SP
alter @vprobep[acmag] = 0.5
alter @vproben[acmag] = 0.5
alter @vproben[acphase] = 180
ac lin 1 1k 1k
let gain = (v(outp) - v(outn)) / (v(sn) - v(sp))
let a0 = mag(gain)
echo "a0 = $&a0"
set a0_held = $&a0
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @vproben[acphase] = 0

* Move SN from its hold by 0.25 V and 0.5 V of residue over A0, each way, for the OTA's
* secant gain over the swing: the residue's change over the change of SN - SP.
foreach level 250 500
  foreach sign 1 -1
    let shift = $sign * $level * 1e-3 / $a0_held
    let sn_now = hold_sn + shift
    alter vhsn dc = sn_now
    op
    let res_mv = (v(resp) - v(resn)) * 1000
    let secant = (res_mv - $res_held) * 1e-3 / (v(sn) - v(sp) - (hold_sn - hold_sp))
    if $sign > 0
      set name = p$level
    else
      set name = n$level
    end
    echo "swing_res_{$name}_mv = $&res_mv"
    echo "swing_gain_{$name} = $&secant"
  end
end
let sn_now = hold_sn
alter vhsn dc = sn_now

* Weigh each DAC half-unit against its side's feedback pair. From code 0, unit j is
* turned over, and the change of each side's residue is read with the references
* driven in antiphase, so the summing nodes see no common-mode charge. Every unit stays
* driven, because a floating bottom plate picks up the reference drive by coupling.
* The summing-node change is printed too, because the script corrects for it. Both
* sides print with the signs of side P, where the ratio is the residue change over the
* reference change and the summing-node change adds C_node / C_f times itself.
alter @vrefp[acmag] = 0.5
alter @vrefn[acmag] = 0.5
alter @vrefn[acphase] = 180
ac lin 1 10k 10k
set base = $curplot
foreach unit 1 2 3 4 5 6
  alter vf1 dc = $vdd_dc
  alter vf2 dc = $vdd_dc
  alter vf3 dc = $vdd_dc
  alter vf4 dc = 0
  alter vf5 dc = 0
  alter vf6 dc = 0
  if $unit le 3
    alter vf$unit dc = 0
    set sign = 1
  else
    alter vf$unit dc = $vdd_dc
    set sign = -1
  end
  ac lin 1 10k 10k
  let drive = v(refp) - v(refn)
  let ratio_p = real(-$sign * ({$base}.resp - v(resp)) / drive)
  let ratio_n = real($sign * ({$base}.resn - v(resn)) / drive)
  let summing_p = real($sign * ({$base}.sp - v(sp)) / drive)
  let summing_n = real(-$sign * ({$base}.sn - v(sn)) / drive)
  echo "ratio_p$unit = $&ratio_p"
  echo "ratio_n$unit = $&ratio_n"
  echo "summing_p$unit = $&summing_p"
  echo "summing_n$unit = $&summing_n"
end

* Switch to sampling with the top plates open, and drive the summing nodes in antiphase
* at 1 MHz through their holds. The port current gives each node's capacitance, and the
* current into each input its sampling capacitance.
alter vph1 dc = $vdd_dc
alter vph1e dc = 0
alter vph2 dc = 0
alter vhsp dc = $vcmi_dc
alter vhsn dc = $vcmi_dc
alter @vrefp[acmag] = 0
alter @vrefn[acmag] = 0
alter @vrefn[acphase] = 0
alter @vhsp[acmag] = 1e6
alter @vhsn[acmag] = 1e6
alter @vhsn[acphase] = 180
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let node_p = imag(i(lhsp) / v(sp)) / w * 1e15
let node_n = imag(i(lhsn) / v(sn)) / w * 1e15
let side_p = imag(i(vinp) / v(sp)) / w * 1e15
let side_n = imag(i(vinn) / v(sn)) / w * 1e15
echo "c_node_p_ff = $&node_p"
echo "c_node_n_ff = $&node_n"
echo "c_side_p_ff = $&side_p"
echo "c_side_n_ff = $&side_n"
.endc
.end
