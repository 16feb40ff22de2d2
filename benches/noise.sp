* Input-referred noise estimate

* feed the supply and static pins
vdd vdd 0 {vdd}
vhigh high_src 0 {vdd}
xrhigh high_src high sky130_fd_pr__res_generic_po w=1 l=20
vlow low_src 0 0
xrlow low_src low sky130_fd_pr__res_generic_po w=1 l=20

* drive the references through 20 ohm
vrefp refp_src 0 1.15
vrefn refn_src 0 0.65
xrrefp refp_src refp sky130_fd_pr__res_generic_po w=5 l=2
xrrefn refn_src refn sky130_fd_pr__res_generic_po w=5 l=2

* tap VCM from a 16 x 1 kohm ladder
xrl1 refp lad1 0 sky130_fd_pr__res_high_po w=0.69 l=1.6
xrl2 lad1 lad2 0 sky130_fd_pr__res_high_po w=0.69 l=1.6
xrl3 lad2 lad3 0 sky130_fd_pr__res_high_po w=0.69 l=1.6
xrl4 lad3 lad4 0 sky130_fd_pr__res_high_po w=0.69 l=1.6
xrl5 lad4 lad5 0 sky130_fd_pr__res_high_po w=0.69 l=1.6
xrl6 lad5 lad6 0 sky130_fd_pr__res_high_po w=0.69 l=1.6
xrl7 lad6 lad7 0 sky130_fd_pr__res_high_po w=0.69 l=1.6
xrl8 lad7 vcm 0 sky130_fd_pr__res_high_po w=0.69 l=1.6
xrl9 vcm lad9 0 sky130_fd_pr__res_high_po w=0.69 l=1.6
xrl10 lad9 lad10 0 sky130_fd_pr__res_high_po w=0.69 l=1.6
xrl11 lad10 lad11 0 sky130_fd_pr__res_high_po w=0.69 l=1.6
xrl12 lad11 lad12 0 sky130_fd_pr__res_high_po w=0.69 l=1.6
xrl13 lad12 lad13 0 sky130_fd_pr__res_high_po w=0.69 l=1.6
xrl14 lad13 lad14 0 sky130_fd_pr__res_high_po w=0.69 l=1.6
xrl15 lad14 lad15 0 sky130_fd_pr__res_high_po w=0.69 l=1.6
xrl16 lad15 refn 0 sky130_fd_pr__res_high_po w=0.69 l=1.6
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1

* bias the core, TRIM=01
xbias high low high vcmi vbn vcp vbp vdd 0 bias

* Drive the clocks through 50 ohm. They hold amplify in the small-signal runs and
* give three conversions ending in a long amplify phase in the transient.
vph1 ph1_src 0 dc 0 pwl(0 {vdd} 47n {vdd} 47.2n 0 100n 0 100.2n {vdd} 147n {vdd} 147.2n 0 200n 0 200.2n {vdd} 247n {vdd} 247.2n 0)
xrph1 ph1_src ph1_in sky130_fd_pr__res_generic_po w=2 l=2
xiph1b ph1_in 0 0 vdd vdd ph1b sky130_fd_sc_hd__inv_4
xiph1 ph1b 0 0 vdd vdd ph1 sky130_fd_sc_hd__inv_4
vph1e ph1e_src 0 dc 0 pwl(0 {vdd} 46n {vdd} 46.2n 0 100n 0 100.2n {vdd} 146n {vdd} 146.2n 0 200n 0 200.2n {vdd} 246n {vdd} 246.2n 0)
xrph1e ph1e_src ph1e_in sky130_fd_pr__res_generic_po w=2 l=2
xiph1eb ph1e_in 0 0 vdd vdd ph1eb sky130_fd_sc_hd__inv_4
xiph1e ph1eb 0 0 vdd vdd ph1e sky130_fd_sc_hd__inv_4
vph2 ph2_src 0 dc {vdd} pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 250n 0 250.2n {vdd} 600n {vdd} 600.2n 0)
xrph2 ph2_src ph2_in sky130_fd_pr__res_generic_po w=2 l=2
xiph2b ph2_in 0 0 vdd vdd ph2b sky130_fd_sc_hd__inv_4
xiph2 ph2b 0 0 vdd vdd ph2 sky130_fd_sc_hd__inv_4

* select code 0, units 1 to 3 up
vup1 up1_src 0 dc {vdd} pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 250n 0 250.2n {vdd} 600n {vdd} 600.2n 0)
xrup1 up1_src up1_in sky130_fd_pr__res_generic_po w=2 l=2
xiupb1 up1_in 0 0 vdd vdd upb1 sky130_fd_sc_hd__inv_4
xiup1 upb1 0 0 vdd vdd up1 sky130_fd_sc_hd__inv_4
vdn1 dn1_src 0 dc 0 pwl(0 0)
xrdn1 dn1_src dn1_in sky130_fd_pr__res_generic_po w=2 l=2
xidnb1 dn1_in 0 0 vdd vdd dnb1 sky130_fd_sc_hd__inv_4
xidn1 dnb1 0 0 vdd vdd dn1 sky130_fd_sc_hd__inv_4
vup2 up2_src 0 dc {vdd} pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 250n 0 250.2n {vdd} 600n {vdd} 600.2n 0)
xrup2 up2_src up2_in sky130_fd_pr__res_generic_po w=2 l=2
xiupb2 up2_in 0 0 vdd vdd upb2 sky130_fd_sc_hd__inv_4
xiup2 upb2 0 0 vdd vdd up2 sky130_fd_sc_hd__inv_4
vdn2 dn2_src 0 dc 0 pwl(0 0)
xrdn2 dn2_src dn2_in sky130_fd_pr__res_generic_po w=2 l=2
xidnb2 dn2_in 0 0 vdd vdd dnb2 sky130_fd_sc_hd__inv_4
xidn2 dnb2 0 0 vdd vdd dn2 sky130_fd_sc_hd__inv_4
vup3 up3_src 0 dc {vdd} pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 250n 0 250.2n {vdd} 600n {vdd} 600.2n 0)
xrup3 up3_src up3_in sky130_fd_pr__res_generic_po w=2 l=2
xiupb3 up3_in 0 0 vdd vdd upb3 sky130_fd_sc_hd__inv_4
xiup3 upb3 0 0 vdd vdd up3 sky130_fd_sc_hd__inv_4
vdn3 dn3_src 0 dc 0 pwl(0 0)
xrdn3 dn3_src dn3_in sky130_fd_pr__res_generic_po w=2 l=2
xidnb3 dn3_in 0 0 vdd vdd dnb3 sky130_fd_sc_hd__inv_4
xidn3 dnb3 0 0 vdd vdd dn3 sky130_fd_sc_hd__inv_4
vup4 up4_src 0 dc 0 pwl(0 0)
xrup4 up4_src up4_in sky130_fd_pr__res_generic_po w=2 l=2
xiupb4 up4_in 0 0 vdd vdd upb4 sky130_fd_sc_hd__inv_4
xiup4 upb4 0 0 vdd vdd up4 sky130_fd_sc_hd__inv_4
vdn4 dn4_src 0 dc {vdd} pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 250n 0 250.2n {vdd} 600n {vdd} 600.2n 0)
xrdn4 dn4_src dn4_in sky130_fd_pr__res_generic_po w=2 l=2
xidnb4 dn4_in 0 0 vdd vdd dnb4 sky130_fd_sc_hd__inv_4
xidn4 dnb4 0 0 vdd vdd dn4 sky130_fd_sc_hd__inv_4
vup5 up5_src 0 dc 0 pwl(0 0)
xrup5 up5_src up5_in sky130_fd_pr__res_generic_po w=2 l=2
xiupb5 up5_in 0 0 vdd vdd upb5 sky130_fd_sc_hd__inv_4
xiup5 upb5 0 0 vdd vdd up5 sky130_fd_sc_hd__inv_4
vdn5 dn5_src 0 dc {vdd} pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 250n 0 250.2n {vdd} 600n {vdd} 600.2n 0)
xrdn5 dn5_src dn5_in sky130_fd_pr__res_generic_po w=2 l=2
xidnb5 dn5_in 0 0 vdd vdd dnb5 sky130_fd_sc_hd__inv_4
xidn5 dnb5 0 0 vdd vdd dn5 sky130_fd_sc_hd__inv_4
vup6 up6_src 0 dc 0 pwl(0 0)
xrup6 up6_src up6_in sky130_fd_pr__res_generic_po w=2 l=2
xiupb6 up6_in 0 0 vdd vdd upb6 sky130_fd_sc_hd__inv_4
xiup6 upb6 0 0 vdd vdd up6 sky130_fd_sc_hd__inv_4
vdn6 dn6_src 0 dc {vdd} pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 250n 0 250.2n {vdd} 600n {vdd} 600.2n 0)
xrdn6 dn6_src dn6_in sky130_fd_pr__res_generic_po w=2 l=2
xidnb6 dn6_in 0 0 vdd vdd dnb6 sky130_fd_sc_hd__inv_4
xidn6 dnb6 0 0 vdd vdd dn6 sky130_fd_sc_hd__inv_4

* hold the inputs at 0.9 V through 100 ohm
vinp vinp_src 0 dc 0.9 ac 1
vinn vinn_src 0 0.9
xrinp vinp_src vinp sky130_fd_pr__res_generic_po w=1 l=2
xrinn vinn_src vinn sky130_fd_pr__res_generic_po w=1 l=2

* repeat the arrays and switches of the core
xcp1 bp1 sp sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xsp1 vinp bp1 ph1 ph1b vdd 0 sw_input
xcp2 bp2 sp sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xsp2 vinp bp2 ph1 ph1b vdd 0 sw_input
xcp3 bp3 sp sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xsp3 vinp bp3 ph1 ph1b vdd 0 sw_input
xcp4 bp4 sp sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xsp4 vinp bp4 ph1 ph1b vdd 0 sw_input
xcp5 bp5 sp sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xsp5 vinp bp5 ph1 ph1b vdd 0 sw_input
xcp6 bp6 sp sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xsp6 vinp bp6 ph1 ph1b vdd 0 sw_input
xcp7 bp7 sp sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xsp7 vinp bp7 ph1 ph1b vdd 0 sw_input
xcp8 bp8 sp sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xsp8 vinp bp8 ph1 ph1b vdd 0 sw_input
xfp7 resp bp7 ph2 ph2b vdd 0 sw_feedback
xfp8 resp bp8 ph2 ph2b vdd 0 sw_feedback
xpp1 refp bp1 upb1 vdd sw_refp
xnp1 refn bp1 dn1 0 sw_refn
xpp2 refp bp2 upb2 vdd sw_refp
xnp2 refn bp2 dn2 0 sw_refn
xpp3 refp bp3 upb3 vdd sw_refp
xnp3 refn bp3 dn3 0 sw_refn
xpp4 refp bp4 upb4 vdd sw_refp
xnp4 refn bp4 dn4 0 sw_refn
xpp5 refp bp5 upb5 vdd sw_refp
xnp5 refn bp5 dn5 0 sw_refn
xpp6 refp bp6 upb6 vdd sw_refp
xnp6 refn bp6 dn6 0 sw_refn
xcn1 bn1 sn sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xsn1 vinn bn1 ph1 ph1b vdd 0 sw_input
xcn2 bn2 sn sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xsn2 vinn bn2 ph1 ph1b vdd 0 sw_input
xcn3 bn3 sn sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xsn3 vinn bn3 ph1 ph1b vdd 0 sw_input
xcn4 bn4 sn sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xsn4 vinn bn4 ph1 ph1b vdd 0 sw_input
xcn5 bn5 sn sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xsn5 vinn bn5 ph1 ph1b vdd 0 sw_input
xcn6 bn6 sn sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xsn6 vinn bn6 ph1 ph1b vdd 0 sw_input
xcn7 bn7 sn sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xsn7 vinn bn7 ph1 ph1b vdd 0 sw_input
xcn8 bn8 sn sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xsn8 vinn bn8 ph1 ph1b vdd 0 sw_input
xfn7 resn bn7 ph2 ph2b vdd 0 sw_feedback
xfn8 resn bn8 ph2 ph2b vdd 0 sw_feedback
xpn1 refp bn1 dnb1 vdd sw_refp
xnn1 refn bn1 up1 0 sw_refn
xpn2 refp bn2 dnb2 vdd sw_refp
xnn2 refn bn2 up2 0 sw_refn
xpn3 refp bn3 dnb3 vdd sw_refp
xnn3 refn bn3 up3 0 sw_refn
xpn4 refp bn4 dnb4 vdd sw_refp
xnn4 refn bn4 up4 0 sw_refn
xpn5 refp bn5 dnb5 vdd sw_refp
xnn5 refn bn5 up5 0 sw_refn
xpn6 refp bn6 dnb6 vdd sw_refp
xnn6 refn bn6 up6 0 sw_refn
xtp sp vcmi ph1e 0 sw_top
xtn sn vcmi ph1e 0 sw_top
xr resp resn ph1 ph1b vdd 0 sw_reset
xcm resp resn vcm vbp cmfb ph1 ph1b ph2 ph2b vdd 0 cmfb

* add the wire loads of the core
cwsp sp 0 20f
cwsn sn 0 20f
cwrp resp 0 15f
cwrn resn 0 15f
cwp1 bp1 0 3f
cwp2 bp2 0 3f
cwp3 bp3 0 3f
cwp4 bp4 0 3f
cwp5 bp5 0 3f
cwp6 bp6 0 3f
cwp7 bp7 0 3f
cwp8 bp8 0 3f
cwn1 bn1 0 3f
cwn2 bn2 0 3f
cwn3 bn3 0 3f
cwn4 bn4 0 3f
cwn5 bn5 0 3f
cwn6 bn6 0 3f
cwn7 bn7 0 3f
cwn8 bn8 0 3f

* load the residue
xclp resp 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1 m=1
xcln resn 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1 m=1

* break both loops at the OTA outputs
xota sn sp outp outn cmfb vbn vcp vbp vdd 0 ota
vprobep resp outp dc 0 ac 0
vproben resn outn dc 0 ac 0
iprobep 0 resp dc 0 ac 0
iproben 0 resn dc 0 ac 0

* hold the floating nodes at DC only
.param hold_sp=0.73 hold_sn=0.73 hold_cmfb=0.6
vhsp hsp 0 {hold_sp}
vhsn hsn 0 {hold_sn}
vhcm hcm 0 {hold_cmfb}
lhsp hsp sp 1k
lhsn hsn sn 1k
lhcm hcm cmfb 1k

* Start the residue at VCM, so the CMFB capacitors begin with their settled charge.
.ic v(resp)=0.9 v(resn)=0.9
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

* measure one array, and a summing node with its parasitics at VCMI
.param node_dc=0.73
vca ca 0 dc 0 ac 0
vcb cb 0 dc {node_dc} ac 0
voutc outc 0 0.9

xca1 ca 0 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xcb1 cb 0 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xca2 ca 0 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xcb2 cb 0 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xca3 ca 0 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xcb3 cb 0 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xca4 ca 0 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xcb4 cb 0 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xca5 ca 0 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xcb5 cb 0 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xca6 ca 0 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xcb6 cb 0 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xca7 ca 0 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xcb7 cb 0 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xca8 ca 0 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xcb8 cb 0 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 mf=1 m=1
xtopc cb vcmi low 0 sw_top
cwcb cb 0 20f
xotac vcmi cb outc outc vbp vbn vcp vbp vdd 0 ota

* read the temperature in kelvin
btemp tk 0 v = temper + 273.15
rtemp tk 0 1k

* ngspice has no periodic noise analysis, so this is an estimate: the amplify
* phase by .noise, plus the sampled 2 kT (C_side + Cp) / C_side^2.
.control
set num_threads=1

* start the holds at VCMI and VBP from a first operating point
op
let vbp_op = v(vbp)
let vcmi_op = v(vcmi)
alterparam hold_cmfb = $&vbp_op
alterparam hold_sp = $&vcmi_op
alterparam hold_sn = $&vcmi_op
reset

* run into amplify and read the settled nodes
save sp sn cmfb resp resn @m.xota.xm0.msky130_fd_pr__nfet_01v8[id]
tran 0.2n 600n 0 0.5n
let tjudge = 596e-9
meas tran tr_sp find v(sp) at=$&tjudge
meas tran tr_sn find v(sn) at=$&tjudge
meas tran tr_cmfb find v(cmfb) at=$&tjudge
meas tran tr_tail find @m.xota.xm0.msky130_fd_pr__nfet_01v8[id] at=$&tjudge
meas tran tr_resp find v(resp) at=$&tjudge
meas tran tr_resn find v(resn) at=$&tjudge
let tr_ocm = (tr_resp + tr_resn) / 2
set tail_tran = $&tr_tail
set ocm_tran = $&tr_ocm

* hold those nodes and compare the operating point
alterparam hold_sp = $&tr_sp
alterparam hold_sn = $&tr_sn
alterparam hold_cmfb = $&tr_cmfb
reset
op
let op_tail = @m.xota.xm0.msky130_fd_pr__nfet_01v8[id]
let op_ocm = (v(resp) + v(resn)) / 2
let tail_ua = op_tail * 1e6
let tail_tran_ua = $tail_tran * 1e6
let ocm_mv = op_ocm * 1000
let ocm_tran_mv = $ocm_tran * 1000
echo "tail_ua = $&tail_ua"
echo "tail_tran_ua = $&tail_tran_ua"
echo "ocm_mv = $&ocm_mv"
echo "ocm_tran_mv = $&ocm_tran_mv"
let op_ok = (abs(tail_ua / tail_tran_ua - 1) lt 0.02) and (abs(ocm_mv / ocm_tran_mv - 1) lt 0.02)

if op_ok = 0
  echo "operating point differs from the transient by over 2 %, no noise figure"
else
  * keep the temperature of the run
  let kelvin = v(tk)
  set tkel = $&kelvin
  let vcmi_op = v(vcmi)
  set vcmi_dc = $&vcmi_op

  * integrate the output noise from 1 kHz to 10 GHz
  noise v(resp, resn) vinp dec 20 1k 10g
  let out_rms = onoise_total
  set onoise = $&out_rms

  * measure the capacitances at 1 MHz
  alterparam node_dc = $vcmi_dc
  reset
  alter @vca[acmag] = 1
  alter @vcb[acmag] = 1
  ac lin 1 1meg 1meg
  let c_side = abs(i(vca)) / (2 * pi * 1e6)
  let c_node = abs(i(vcb)) / (2 * pi * 1e6)
  let c_par = c_node - c_side
  let c_side_ff = c_side * 1e15
  let c_par_ff = c_par * 1e15
  echo "c_side_ff = $&c_side_ff"
  echo "c_par_ff = $&c_par_ff"
  set cs = $&c_side
  set cp = $&c_par
  alter @vca[acmag] = 0
  alter @vcb[acmag] = 0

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
