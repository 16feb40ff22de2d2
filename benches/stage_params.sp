* Stage model parameters of the MDAC core
.include $ROOT/netlist/mdac_core.spice

* The bias generator is not drawn yet, so this deck takes its schematic.
.include $ROOT/build/netlist/bias.spice

* supplies, references through 20 ohm, VCM ladder and bias
.include $ROOT/benches/core_pins.inc

* Drive the clocks through 50 ohm. The transient gives four conversions at code 0, ending
* in a long amplify phase. At DC the phases and codes come from
* parameters: amplify with a chosen unit set, or sampling with the top plates open.
.param amp=1 ph1_dc=0 ph1e_dc=0 ph2_dc=1
.param up1=1 up2=1 up3=1 up4=0 up5=0 up6=0 dn1=0 dn2=0 dn3=0 dn4=1 dn5=1 dn6=1
vph1 ph1_src 0 dc {vdd*ph1_dc} pwl(0 {vdd} 47n {vdd} 47.2n 0 100n 0 100.2n {vdd} 147n {vdd} 147.2n 0 200n 0 200.2n {vdd} 247n {vdd} 247.2n 0 300n 0 300.2n {vdd} 347n {vdd} 347.2n 0)
xrph1 ph1_src ph1_in sky130_fd_pr__res_generic_po w=2 l=2
xiph1b ph1_in 0 0 vdd vdd ph1b sky130_fd_sc_hd__inv_4
xiph1 ph1b 0 0 vdd vdd ph1 sky130_fd_sc_hd__inv_4
vph1e ph1e_src 0 dc {vdd*ph1e_dc} pwl(0 {vdd} 46n {vdd} 46.2n 0 100n 0 100.2n {vdd} 146n {vdd} 146.2n 0 200n 0 200.2n {vdd} 246n {vdd} 246.2n 0 300n 0 300.2n {vdd} 346n {vdd} 346.2n 0)
xrph1e ph1e_src ph1e_in sky130_fd_pr__res_generic_po w=2 l=2
xiph1eb ph1e_in 0 0 vdd vdd ph1eb sky130_fd_sc_hd__inv_4
xiph1e ph1eb 0 0 vdd vdd ph1e sky130_fd_sc_hd__inv_4
vph2 ph2_src 0 dc {vdd*ph2_dc} pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 250n 0 250.2n {vdd} 297n {vdd} 297.2n 0 350n 0 350.2n {vdd} 700n {vdd} 700.2n 0)
xrph2 ph2_src ph2_in sky130_fd_pr__res_generic_po w=2 l=2
xiph2b ph2_in 0 0 vdd vdd ph2b sky130_fd_sc_hd__inv_4
xiph2 ph2b 0 0 vdd vdd ph2 sky130_fd_sc_hd__inv_4

* select code 0 in the transient, units 1 to 3 up
vup1 up1_src 0 dc {vdd*amp*up1} pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 250n 0 250.2n {vdd} 297n {vdd} 297.2n 0 350n 0 350.2n {vdd} 700n {vdd} 700.2n 0)
xrup1 up1_src up1_in sky130_fd_pr__res_generic_po w=2 l=2
xiupb1 up1_in 0 0 vdd vdd upb1 sky130_fd_sc_hd__inv_4
xiup1 upb1 0 0 vdd vdd up1 sky130_fd_sc_hd__inv_4
vdn1 dn1_src 0 dc {vdd*amp*dn1} pwl(0 0)
xrdn1 dn1_src dn1_in sky130_fd_pr__res_generic_po w=2 l=2
xidnb1 dn1_in 0 0 vdd vdd dnb1 sky130_fd_sc_hd__inv_4
xidn1 dnb1 0 0 vdd vdd dn1 sky130_fd_sc_hd__inv_4
vup2 up2_src 0 dc {vdd*amp*up2} pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 250n 0 250.2n {vdd} 297n {vdd} 297.2n 0 350n 0 350.2n {vdd} 700n {vdd} 700.2n 0)
xrup2 up2_src up2_in sky130_fd_pr__res_generic_po w=2 l=2
xiupb2 up2_in 0 0 vdd vdd upb2 sky130_fd_sc_hd__inv_4
xiup2 upb2 0 0 vdd vdd up2 sky130_fd_sc_hd__inv_4
vdn2 dn2_src 0 dc {vdd*amp*dn2} pwl(0 0)
xrdn2 dn2_src dn2_in sky130_fd_pr__res_generic_po w=2 l=2
xidnb2 dn2_in 0 0 vdd vdd dnb2 sky130_fd_sc_hd__inv_4
xidn2 dnb2 0 0 vdd vdd dn2 sky130_fd_sc_hd__inv_4
vup3 up3_src 0 dc {vdd*amp*up3} pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 250n 0 250.2n {vdd} 297n {vdd} 297.2n 0 350n 0 350.2n {vdd} 700n {vdd} 700.2n 0)
xrup3 up3_src up3_in sky130_fd_pr__res_generic_po w=2 l=2
xiupb3 up3_in 0 0 vdd vdd upb3 sky130_fd_sc_hd__inv_4
xiup3 upb3 0 0 vdd vdd up3 sky130_fd_sc_hd__inv_4
vdn3 dn3_src 0 dc {vdd*amp*dn3} pwl(0 0)
xrdn3 dn3_src dn3_in sky130_fd_pr__res_generic_po w=2 l=2
xidnb3 dn3_in 0 0 vdd vdd dnb3 sky130_fd_sc_hd__inv_4
xidn3 dnb3 0 0 vdd vdd dn3 sky130_fd_sc_hd__inv_4
vup4 up4_src 0 dc {vdd*amp*up4} pwl(0 0)
xrup4 up4_src up4_in sky130_fd_pr__res_generic_po w=2 l=2
xiupb4 up4_in 0 0 vdd vdd upb4 sky130_fd_sc_hd__inv_4
xiup4 upb4 0 0 vdd vdd up4 sky130_fd_sc_hd__inv_4
vdn4 dn4_src 0 dc {vdd*amp*dn4} pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 250n 0 250.2n {vdd} 297n {vdd} 297.2n 0 350n 0 350.2n {vdd} 700n {vdd} 700.2n 0)
xrdn4 dn4_src dn4_in sky130_fd_pr__res_generic_po w=2 l=2
xidnb4 dn4_in 0 0 vdd vdd dnb4 sky130_fd_sc_hd__inv_4
xidn4 dnb4 0 0 vdd vdd dn4 sky130_fd_sc_hd__inv_4
vup5 up5_src 0 dc {vdd*amp*up5} pwl(0 0)
xrup5 up5_src up5_in sky130_fd_pr__res_generic_po w=2 l=2
xiupb5 up5_in 0 0 vdd vdd upb5 sky130_fd_sc_hd__inv_4
xiup5 upb5 0 0 vdd vdd up5 sky130_fd_sc_hd__inv_4
vdn5 dn5_src 0 dc {vdd*amp*dn5} pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 250n 0 250.2n {vdd} 297n {vdd} 297.2n 0 350n 0 350.2n {vdd} 700n {vdd} 700.2n 0)
xrdn5 dn5_src dn5_in sky130_fd_pr__res_generic_po w=2 l=2
xidnb5 dn5_in 0 0 vdd vdd dnb5 sky130_fd_sc_hd__inv_4
xidn5 dnb5 0 0 vdd vdd dn5 sky130_fd_sc_hd__inv_4
vup6 up6_src 0 dc {vdd*amp*up6} pwl(0 0)
xrup6 up6_src up6_in sky130_fd_pr__res_generic_po w=2 l=2
xiupb6 up6_in 0 0 vdd vdd upb6 sky130_fd_sc_hd__inv_4
xiup6 upb6 0 0 vdd vdd up6 sky130_fd_sc_hd__inv_4
vdn6 dn6_src 0 dc {vdd*amp*dn6} pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 250n 0 250.2n {vdd} 297n {vdd} 297.2n 0 350n 0 350.2n {vdd} 700n {vdd} 700.2n 0)
xrdn6 dn6_src dn6_in sky130_fd_pr__res_generic_po w=2 l=2
xidnb6 dn6_in 0 0 vdd vdd dnb6 sky130_fd_sc_hd__inv_4
xidn6 dnb6 0 0 vdd vdd dn6 sky130_fd_sc_hd__inv_4

* Step the input through 100 ohm, 60 ns into each period: zero, +62.5 mV and -62.5 mV for
* residues of about +-250 mV, then zero for the offset and the held operating point.
vinp vinp_src 0 dc 0.9 pwl(0 0.9 60n 0.9 60.2n 0.93125 160n 0.93125 160.2n 0.86875 260n 0.86875 260.2n 0.9)
vinn vinn_src 0 dc 0.9 pwl(0 0.9 60n 0.9 60.2n 0.86875 160n 0.86875 160.2n 0.93125 260n 0.93125 260.2n 0.9)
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

* load the residue with the next stage, 0.5 pF per side
xclp 0 resp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcln 0 resn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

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
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1
save vcmi vbp sp sn cmfb resp resn outp outn refp refn vddcore#branch vprobep#branch vproben#branch lhsp#branch lhsn#branch vinp#branch vinn#branch

* start the holds at VCMI and VBP from a first operating point
op
let vbp_op = v(vbp)
let vcmi_op = v(vcmi)
set vcmi_dc = $&vcmi_op
alterparam hold_cmfb = $&vbp_op
alterparam hold_sp = $&vcmi_op
alterparam hold_sn = $&vcmi_op
reset

* Run the four conversions into the long amplify phase. The transient runs on KLU at
* looser tolerances, because the tight ones stall it at the clock edges.
option klu reltol=1e-4 vntol=1e-7 abstol=1e-13
tran 0.2n 700n 0 0.5n

* read each input at the fall of PH1E and its residue at 96 ns
let vin = v(vinp) - v(vinn)
let vres = v(resp) - v(resn)
let vref = v(refp) - v(refn)
foreach conversion 1 2 3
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
let tjudge = 696e-9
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
ac dec 20 1k 1g
set run1 = $curplot
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 0.5
alter @iproben[acmag] = 0.5
alter @iproben[acphase] = 180
ac dec 20 1k 1g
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
let loop_low = mag(loop[20])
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
  alterparam up1 = 1
  alterparam up2 = 1
  alterparam up3 = 1
  alterparam up4 = 0
  alterparam up5 = 0
  alterparam up6 = 0
  alterparam dn1 = 0
  alterparam dn2 = 0
  alterparam dn3 = 0
  alterparam dn4 = 1
  alterparam dn5 = 1
  alterparam dn6 = 1
  if $unit le 3
    alterparam up$unit = 0
    alterparam dn$unit = 1
    set sign = 1
  else
    alterparam up$unit = 1
    alterparam dn$unit = 0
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
alterparam amp = 0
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
