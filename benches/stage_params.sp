* Stage model parameters of the MDAC core
.include $ROOT/netlist/mdac_core.spice

* The bias generator is not drawn yet, so this deck takes its schematic.
.include $ROOT/build/netlist/bias.spice

* supplies, references through 20 ohm, VCM ladder and bias
.include $ROOT/benches/core_pins.inc

* Drive the bench clocks through 50 ohm into the stage's own phase generator. The
* transient gives eight conversions ending in a long amplify phase. At DC the phases come
* from parameters: amplify, or sampling with the top plates open.
.param ph1_dc=0 ph1e_dc=0 ph2_dc=1
vph1 ph1_src 0 dc {vdd*ph1_dc} pwl(0 {vdd} 47n {vdd} 47.2n 0 100n 0 100.2n {vdd} 147n {vdd} 147.2n 0 200n 0 200.2n {vdd} 247n {vdd} 247.2n 0 300n 0 300.2n {vdd} 347n {vdd} 347.2n 0 400n 0 400.2n {vdd} 447n {vdd} 447.2n 0 500n 0 500.2n {vdd} 547n {vdd} 547.2n 0 600n 0 600.2n {vdd} 647n {vdd} 647.2n 0 700n 0 700.2n {vdd} 747n {vdd} 747.2n 0)
vph1e ph1e_src 0 dc {vdd*ph1e_dc} pwl(0 {vdd} 46n {vdd} 46.2n 0 100n 0 100.2n {vdd} 146n {vdd} 146.2n 0 200n 0 200.2n {vdd} 246n {vdd} 246.2n 0 300n 0 300.2n {vdd} 346n {vdd} 346.2n 0 400n 0 400.2n {vdd} 446n {vdd} 446.2n 0 500n 0 500.2n {vdd} 546n {vdd} 546.2n 0 600n 0 600.2n {vdd} 646n {vdd} 646.2n 0 700n 0 700.2n {vdd} 746n {vdd} 746.2n 0)
vph2 ph2_src 0 dc {vdd*ph2_dc} pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 250n 0 250.2n {vdd} 297n {vdd} 297.2n 0 350n 0 350.2n {vdd} 397n {vdd} 397.2n 0 450n 0 450.2n {vdd} 497n {vdd} 497.2n 0 550n 0 550.2n {vdd} 597n {vdd} 597.2n 0 650n 0 650.2n {vdd} 697n {vdd} 697.2n 0 750n 0 750.2n {vdd} 1000n {vdd} 1000.2n 0)
xrph1 ph1_src ph1_in sky130_fd_pr__res_generic_po w=2 l=2
xrph1e ph1e_src ph1e_in sky130_fd_pr__res_generic_po w=2 l=2
xrph2 ph2_src ph2_in sky130_fd_pr__res_generic_po w=2 l=2
vhold hold 0 0
xclk ph1_in ph1e_in ph2_in hold ph1 ph1b ph1e ph1eb ph2 ph2b vdd 0 clkgen

* Force the DAC code through the stage's code mux in test mode, so the reference switches
* turn on with the stage's own timing. The transient takes code 0 but for +3 in conversion 5
* and -3 in conversion 6. At DC each unit's code comes from a parameter, code 0 by default.
.param f1=1 f2=1 f3=1 f4=0 f5=0 f6=0
vtest test 0 {vdd}
vf1 f1 0 dc {vdd*f1} pwl(0 {vdd} 620n {vdd} 620.2n 0 720n 0 720.2n {vdd})
vf2 f2 0 dc {vdd*f2} pwl(0 {vdd} 620n {vdd} 620.2n 0 720n 0 720.2n {vdd})
vf3 f3 0 dc {vdd*f3} pwl(0 {vdd} 620n {vdd} 620.2n 0 720n 0 720.2n {vdd})
vf4 f4 0 dc {vdd*f4} pwl(0 0 520n 0 520.2n {vdd} 620n {vdd} 620.2n 0)
vf5 f5 0 dc {vdd*f5} pwl(0 0 520n 0 520.2n {vdd} 620n {vdd} 620.2n 0)
vf6 f6 0 dc {vdd*f6} pwl(0 0 520n 0 520.2n {vdd} 620n {vdd} 620.2n 0)
xdac low low low low low low f1 f2 f3 f4 f5 f6 test ph2
+ up1 up2 up3 up4 up5 up6 upb1 upb2 upb3 upb4 upb5 upb6
+ dn1 dn2 dn3 dn4 dn5 dn6 dnb1 dnb2 dnb3 dnb4 dnb5 dnb6
+ d0 d1 d2 vdd 0 dac_logic

* Step the input through 100 ohm, 60 ns into each period: zero, then +-62.5 mV and
* +-125 mV at code 0 for residues of about +-250 mV and +-500 mV, +-375 mV at codes +-3 for
* residues near zero, and zero for the offset and the held operating point.
vinp vinp_src 0 dc 0.9 pwl(0 0.9 60n 0.9 60.2n 0.93125 160n 0.93125 160.2n 0.86875 260n 0.86875 260.2n 0.9625
+ 360n 0.9625 360.2n 0.8375 460n 0.8375 460.2n 1.0875 560n 1.0875 560.2n 0.7125 660n 0.7125 660.2n 0.9)
vinn vinn_src 0 dc 0.9 pwl(0 0.9 60n 0.9 60.2n 0.86875 160n 0.86875 160.2n 0.93125 260n 0.93125 260.2n 0.8375
+ 360n 0.8375 360.2n 0.9625 460n 0.9625 460.2n 0.7125 560n 0.7125 560.2n 1.0875 660n 1.0875 660.2n 0.9)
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
.param hold_sp=0.73 hold_sn=0.73 hold_cmfb=0.6
vhsp hsp 0 dc {hold_sp} ac 0
vhsn hsn 0 dc {hold_sn} ac 0
vhcm hcm 0 {hold_cmfb}
lhsp hsp sp 1meg
lhsn hsn sn 1meg
lhcm hcm cmfb 1meg

* Start the residue at VCM, so the CMFB capacitors begin with their settled charge.
.ic v(resp)=0.9 v(resn)=0.9
* KLU from the first operating point on: with the sparse solver, that point failed to
* converge in one mismatch sample of the model's sweep.
.options klu reltol=1e-6 vntol=1e-9 abstol=1e-15

* Damp the trapezoidal rule as the stage benches do, because undamped the input pins ring
* by tenths of a millivolt from one time point to the next.
.option xmu=0.4

.control
set num_threads=1
save vcmi vbp sp sn cmfb resp resn outp outn refp refn vddcore#branch vprobep#branch vproben#branch lhsp#branch lhsn#branch vinp#branch vinn#branch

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
set vcmi_dc = $&vcmi_op
alterparam hold_cmfb = $&vbp_op
alterparam hold_sp = $&vcmi_op
alterparam hold_sn = $&vcmi_op
reset

* Run the eight conversions into the long amplify phase. The transient runs on KLU at
* looser tolerances, because the tight ones stall it at the clock edges.
option klu reltol=1e-4 vntol=1e-7 abstol=1e-13
tran 1n 1000n 0 5n

* read each input at the fall of PH1E and its residue at 96 ns
let vin = v(vinp) - v(vinn)
let vres = v(resp) - v(resn)
let vref = v(refp) - v(refn)
foreach conversion 1 2 3 4 5 6 7
  let tsample = $conversion * 100e-9 + 46e-9
  let tresidue = $conversion * 100e-9 + 96e-9
  meas tran xs find vin at=$&tsample
  meas tran rs find vres at=$&tresidue
  meas tran vs find vref at=$&tresidue
  let x_mv = 1000 * xs
  let res_mv = 1000 * rs
  let vref_mv = 1000 * vs
  echo x{$conversion}_mv = $&x_mv
  echo res{$conversion}_mv = $&res_mv
  echo vref{$conversion}_mv = $&vref_mv
end

* read the held nodes at the end
let tjudge = 996e-9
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

* hold those nodes and compare the operating point
alterparam hold_sp = $&tr_sp
alterparam hold_sn = $&tr_sn
alterparam hold_cmfb = $&tr_cmfb
reset
op
let idd_core_ua = -i(vddcore) * 1e6
let idd_core_tran_ua = -1e6 * $idd_tran
let ocm_mv = (v(resp) + v(resn)) / 2 * 1000
let ocm_tran_mv = $ocm_tran * 1000
echo "idd_core_ua = $&idd_core_ua"
echo "idd_core_tran_ua = $&idd_core_tran_ua"
echo "ocm_mv = $&ocm_mv"
echo "ocm_tran_mv = $&ocm_tran_mv"
let op_ok = (abs(idd_core_ua / idd_core_tran_ua - 1) lt 0.02) and (abs(ocm_mv / ocm_tran_mv - 1) lt 0.02)
if op_ok = 0
  echo "operating point differs from the transient by over 2 %, no parameters"
  quit 1
end

* Break the differential loop with a Middlebrook probe, voltage then current injection,
* T = (Tv Ti - 1) / (Tv + Ti + 2). The OTA's own gain is OUTP - OUTN over SN - SP.
alter @vprobep[acmag] = 0.5
alter @vproben[acmag] = 0.5
alter @vproben[acphase] = 180
ac dec 10 1k 1g
set run1 = $curplot
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 0.5
alter @iproben[acmag] = 0.5
alter @iproben[acphase] = 180
ac dec 10 1k 1g
set run2 = $curplot
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @iproben[acphase] = 0
let tv = -({$run1}.outp - {$run1}.outn) / ({$run1}.resp - {$run1}.resn)
let ti = ({$run2}.vprobep#branch - {$run2}.vproben#branch) / (1 - ({$run2}.vprobep#branch - {$run2}.vproben#branch))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let gain = ({$run1}.outp - {$run1}.outn) / ({$run1}.sn - {$run1}.sp)
let a0 = mag(gain[0])
let loop_low = mag(loop[10])
echo "a0 = $&a0"
echo "loop_10k = $&loop_low"
meas ac f_cross when loop_db=0 fall=last
let tau_ns = 1e9 / (2 * pi * f_cross)
echo "tau_ns = $&tau_ns"

* Weigh each DAC half-unit against its side's feedback pair. From code 0, unit j is
* turned over, and the change of each side's residue is read with the references
* driven in antiphase, so the summing nodes see no common-mode charge. Every unit stays
* driven, because a floating bottom plate picks up the reference drive by coupling.
* The summing-node change is printed too, because the script corrects for it. Both
* sides print with the signs of side P, where the ratio is the residue change over the
* reference change and the summing-node change adds C_node / C_f times itself.
reset
alter @vrefp[acmag] = 0.5
alter @vrefn[acmag] = 0.5
alter @vrefn[acphase] = 180
ac lin 1 10k 10k
set base = $curplot
foreach unit 1 2 3 4 5 6
  alterparam f1 = 1
  alterparam f2 = 1
  alterparam f3 = 1
  alterparam f4 = 0
  alterparam f5 = 0
  alterparam f6 = 0
  if $unit le 3
    alterparam f$unit = 0
    set sign = 1
  else
    alterparam f$unit = 1
    set sign = -1
  end
  reset
  alter @vrefp[acmag] = 0.5
  alter @vrefn[acmag] = 0.5
  alter @vrefn[acphase] = 180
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
alterparam ph1_dc = 1
alterparam ph1e_dc = 0
alterparam ph2_dc = 0
alterparam hold_sp = $vcmi_dc
alterparam hold_sn = $vcmi_dc
reset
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
