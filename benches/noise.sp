* Input-referred noise estimate
.include $ROOT/netlist/mdac_core.spice

* supplies, references through 20 ohm, VCM ladder and bias
.include $ROOT/benches/core_pins.inc

* clock and code drivers, each a source through 50 ohm and two inverters
.include $ROOT/benches/drivers.inc

* Drive the clocks through 50 ohm. They give three conversions ending in a long amplify
* phase in the transient, and hold amplify (amp=1) or sampling (amp=0) at DC.
.param amp=1
vph1 ph1_src 0 dc {vdd*(1-amp)} pwl(0 {vdd} 47n {vdd} 47.2n 0 100n 0 100.2n {vdd} 147n {vdd} 147.2n 0 200n 0 200.2n {vdd} 247n {vdd} 247.2n 0)
xdph1 ph1_src ph1 ph1b vdd 0 drive
vph1e ph1e_src 0 dc {vdd*(1-amp)} pwl(0 {vdd} 46n {vdd} 46.2n 0 100n 0 100.2n {vdd} 146n {vdd} 146.2n 0 200n 0 200.2n {vdd} 246n {vdd} 246.2n 0)
xdph1e ph1e_src ph1e ph1eb vdd 0 drive
vph2 ph2_src 0 dc {vdd*amp} pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 250n 0 250.2n {vdd} 600n {vdd} 600.2n 0)
xdph2 ph2_src ph2 ph2b vdd 0 drive

* select code 0, units 1 to 3 up
vup1 up1_src 0 dc {vdd*amp} pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 250n 0 250.2n {vdd} 600n {vdd} 600.2n 0)
xdup1 up1_src up1 upb1 vdd 0 drive
vdn1 dn1_src 0 dc 0 pwl(0 0)
xddn1 dn1_src dn1 dnb1 vdd 0 drive
vup2 up2_src 0 dc {vdd*amp} pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 250n 0 250.2n {vdd} 600n {vdd} 600.2n 0)
xdup2 up2_src up2 upb2 vdd 0 drive
vdn2 dn2_src 0 dc 0 pwl(0 0)
xddn2 dn2_src dn2 dnb2 vdd 0 drive
vup3 up3_src 0 dc {vdd*amp} pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 250n 0 250.2n {vdd} 600n {vdd} 600.2n 0)
xdup3 up3_src up3 upb3 vdd 0 drive
vdn3 dn3_src 0 dc 0 pwl(0 0)
xddn3 dn3_src dn3 dnb3 vdd 0 drive
vup4 up4_src 0 dc 0 pwl(0 0)
xdup4 up4_src up4 upb4 vdd 0 drive
vdn4 dn4_src 0 dc {vdd*amp} pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 250n 0 250.2n {vdd} 600n {vdd} 600.2n 0)
xddn4 dn4_src dn4 dnb4 vdd 0 drive
vup5 up5_src 0 dc 0 pwl(0 0)
xdup5 up5_src up5 upb5 vdd 0 drive
vdn5 dn5_src 0 dc {vdd*amp} pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 250n 0 250.2n {vdd} 600n {vdd} 600.2n 0)
xddn5 dn5_src dn5 dnb5 vdd 0 drive
vup6 up6_src 0 dc 0 pwl(0 0)
xdup6 up6_src up6 upb6 vdd 0 drive
vdn6 dn6_src 0 dc {vdd*amp} pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 250n 0 250.2n {vdd} 600n {vdd} 600.2n 0)
xddn6 dn6_src dn6 dnb6 vdd 0 drive

* hold the inputs at 0.9 V through 100 ohm
vinp vinp_src 0 dc 0.9 ac 1
vinn vinn_src 0 0.9
xrinp vinp_src vinp sky130_fd_pr__res_generic_po w=1 l=2
xrinn vinn_src vinn sky130_fd_pr__res_generic_po w=1 l=2

* join the OTA outputs to the feedback side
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
lhsp hsp sp 1k
lhsn hsn sn 1k
lhcm hcm cmfb 1k

* Start the residue at VCM, so the CMFB capacitors begin with their settled charge.
.ic v(resp)=0.9 v(resn)=0.9
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

* read the temperature in kelvin
btemp tk 0 v = temper + 273.15
rtemp tk 0 1k

* ngspice has no periodic noise analysis, so this is an estimate: the amplify
* phase by .noise, plus the sampled 2 kT (C_side + Cp) / C_side^2.
.control
set num_threads=1
save vcmi vbp tk sp sn cmfb resp resn vddcore#branch lhsp#branch vinp#branch lhsn#branch vinn#branch

* start the holds at VCMI and VBP from a first operating point
op
let vbp_op = v(vbp)
let vcmi_op = v(vcmi)
set vcmi_dc = $&vcmi_op
alterparam hold_cmfb = $&vbp_op
alterparam hold_sp = $&vcmi_op
alterparam hold_sn = $&vcmi_op
reset

* Run into amplify and read the settled nodes, at ngspice's default vntol and abstol, because
* tighter ones stalled the sparse solver at a clock edge of the stability bench at ff_hot. The
* transient keeps the sparse solver: with the drive inverters the deck took 153 s on KLU at
* tt, against 10 s. The next reset returns to the deck's tolerances.
option reltol=1e-4 vntol=1e-6 abstol=1e-12
tran 0.2n 600n 0 0.5n
let tjudge = 596e-9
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
  echo "operating point differs from the transient by over 2 %, no noise figure"
else
  * keep the temperature of the run
  let kelvin = v(tk)
  set tkel = $&kelvin

  * integrate the output noise from 1 kHz to 10 GHz
  noise v(resp, resn) vinp dec 20 1k 10g
  let out_rms = onoise_total
  set onoise = $&out_rms

  * switch to sampling, with the summing nodes held at VCMI
  alterparam amp = 0
  alterparam hold_sp = $vcmi_dc
  alterparam hold_sn = $vcmi_dc
  reset

  * Drive the summing nodes in antiphase at 1 MHz. The hold inductors pass almost nothing
  * there, so the drive is 1 MV, which leaves about 0.15 V at the ports.
  alter @vinp[acmag] = 0
  alter @vhsp[acmag] = 1e6
  alter @vhsn[acmag] = 1e6
  alter @vhsn[acphase] = 180
  ac lin 1 1meg 1meg

  * Take C_side + Cp from the summing-node currents and C_side from the currents driven into
  * the inputs, as differences of the two sides. The on top-plate switches join SP and SN
  * through VCMI with about 100 times the nodes' susceptance, so the 1e-4 rad by which the
  * sides of the extracted core differ in phase would move a one-sided figure by about 9 fF.
  * Cf is taken as two of the eight equal half-units.
  let w = 2 * pi * 1e6
  let v_dm = v(sp) - v(sn)
  let c_node = imag((i(lhsp) - i(lhsn)) / v_dm) / w
  let c_side = imag((i(vinp) - i(vinn)) / v_dm) / w
  let c_par = c_node - c_side
  let c_side_ff = c_side * 1e15
  let cp_ff = c_par * 1e15
  let beta = c_side / 4 / c_node
  echo "c_side_ff = $&c_side_ff"
  echo "cp_ff = $&cp_ff"
  echo "beta = $&beta"
  set cs = $&c_side
  set cp = $&c_par

  * refer to the input and add the sampled noise
  let sampled = 2 * 1.380649e-23 * $tkel * ($cs + $cp) / ($cs * $cs)
  let amp_uv = $onoise / 4 * 1e6
  let sampled_uv = sqrt(sampled) * 1e6
  let in_noise_uv = sqrt(amp_uv * amp_uv + sampled_uv * sampled_uv)
  echo "amp_noise_uv = $&amp_uv"
  echo "sampled_noise_uv = $&sampled_uv"
  echo "estimate from .noise in amplify and the sampled kT/C, not a periodic noise analysis"
  echo "in_noise_uv = $&in_noise_uv"
end
.endc
.end
