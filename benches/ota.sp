* OTA DC gain in the amplify loop
.include $ROOT/netlist/mdac_core.spice

* The OTA is measured in place: each conversion holds amplify for 2 us, so the
* summing nodes settle and A is the residue over the OTA's own input voltage.

* supplies, references through 20 ohm, VCM ladder and bias
.include $ROOT/benches/core_pins.inc

* clock and code drivers, each a source through 50 ohm and two inverters
.include $ROOT/benches/drivers.inc

* Drive the clocks through 50 ohm, holding amplify 2 us. At DC they hold the amplify
* phase of the third hold, with code 0 and its input.
vph1 ph1_src 0 dc 0 pwl(0 {vdd} 47n {vdd} 47.2n 0 2100n 0 2100.2n {vdd} 2147n {vdd} 2147.2n 0 4200n 0 4200.2n {vdd} 4247n {vdd} 4247.2n 0 6300n 0 6300.2n {vdd} 6347n {vdd} 6347.2n 0)
xdph1 ph1_src ph1 ph1b vdd 0 drive
vph1e ph1e_src 0 dc 0 pwl(0 {vdd} 46n {vdd} 46.2n 0 2100n 0 2100.2n {vdd} 2146n {vdd} 2146.2n 0 4200n 0 4200.2n {vdd} 4246n {vdd} 4246.2n 0 6300n 0 6300.2n {vdd} 6346n {vdd} 6346.2n 0)
xdph1e ph1e_src ph1e ph1eb vdd 0 drive
vph2 ph2_src 0 dc {vdd} pwl(0 0 50n 0 50.2n {vdd} 2050n {vdd} 2050.2n 0 2150n 0 2150.2n {vdd} 4150n {vdd} 4150.2n 0 4250n 0 4250.2n {vdd} 6250n {vdd} 6250.2n 0 6350n 0 6350.2n {vdd} 8350n {vdd} 8350.2n 0)
xdph2 ph2_src ph2 ph2b vdd 0 drive

* set the thermometer code, high only in amplify
vup1 up1_src 0 dc {vdd} pwl(0 0 50n 0 50.2n {vdd} 2050n {vdd} 2050.2n 0 4250n 0 4250.2n {vdd} 6250n {vdd} 6250.2n 0 6350n 0 6350.2n {vdd} 8350n {vdd} 8350.2n 0)
xdup1 up1_src up1 upb1 vdd 0 drive
vdn1 dn1_src 0 dc 0 pwl(0 0 2150n 0 2150.2n {vdd} 4150n {vdd} 4150.2n 0)
xddn1 dn1_src dn1 dnb1 vdd 0 drive
vup2 up2_src 0 dc {vdd} pwl(0 0 50n 0 50.2n {vdd} 2050n {vdd} 2050.2n 0 4250n 0 4250.2n {vdd} 6250n {vdd} 6250.2n 0 6350n 0 6350.2n {vdd} 8350n {vdd} 8350.2n 0)
xdup2 up2_src up2 upb2 vdd 0 drive
vdn2 dn2_src 0 dc 0 pwl(0 0 2150n 0 2150.2n {vdd} 4150n {vdd} 4150.2n 0)
xddn2 dn2_src dn2 dnb2 vdd 0 drive
vup3 up3_src 0 dc {vdd} pwl(0 0 50n 0 50.2n {vdd} 2050n {vdd} 2050.2n 0 4250n 0 4250.2n {vdd} 6250n {vdd} 6250.2n 0 6350n 0 6350.2n {vdd} 8350n {vdd} 8350.2n 0)
xdup3 up3_src up3 upb3 vdd 0 drive
vdn3 dn3_src 0 dc 0 pwl(0 0 2150n 0 2150.2n {vdd} 4150n {vdd} 4150.2n 0)
xddn3 dn3_src dn3 dnb3 vdd 0 drive
vup4 up4_src 0 dc 0 pwl(0 0 50n 0 50.2n {vdd} 2050n {vdd} 2050.2n 0)
xdup4 up4_src up4 upb4 vdd 0 drive
vdn4 dn4_src 0 dc {vdd} pwl(0 0 2150n 0 2150.2n {vdd} 4150n {vdd} 4150.2n 0 4250n 0 4250.2n {vdd} 6250n {vdd} 6250.2n 0 6350n 0 6350.2n {vdd} 8350n {vdd} 8350.2n 0)
xddn4 dn4_src dn4 dnb4 vdd 0 drive
vup5 up5_src 0 dc 0 pwl(0 0 50n 0 50.2n {vdd} 2050n {vdd} 2050.2n 0)
xdup5 up5_src up5 upb5 vdd 0 drive
vdn5 dn5_src 0 dc {vdd} pwl(0 0 2150n 0 2150.2n {vdd} 4150n {vdd} 4150.2n 0 4250n 0 4250.2n {vdd} 6250n {vdd} 6250.2n 0 6350n 0 6350.2n {vdd} 8350n {vdd} 8350.2n 0)
xddn5 dn5_src dn5 dnb5 vdd 0 drive
vup6 up6_src 0 dc 0 pwl(0 0 50n 0 50.2n {vdd} 2050n {vdd} 2050.2n 0)
xdup6 up6_src up6 upb6 vdd 0 drive
vdn6 dn6_src 0 dc {vdd} pwl(0 0 2150n 0 2150.2n {vdd} 4150n {vdd} 4150.2n 0 4250n 0 4250.2n {vdd} 6250n {vdd} 6250.2n 0 6350n 0 6350.2n {vdd} 8350n {vdd} 8350.2n 0)
xddn6 dn6_src dn6 dnb6 vdd 0 drive

* step the inputs through 100 ohm, 60 ns into amplify
vinp vinp_src 0 dc 0.90625 pwl(0 1.1575 60n 1.1575 60.2n 0.6425 2160n 0.6425 2160.2n 0.90625 4260n 0.90625 4260.2n 0.89375)
vinn vinn_src 0 dc 0.89375 pwl(0 0.6425 60n 0.6425 60.2n 1.1575 2160n 1.1575 2160.2n 0.89375 4260n 0.89375 4260.2n 0.90625)
xrinp vinp_src vinp sky130_fd_pr__res_generic_po w=1 l=2
xrinn vinn_src vinn sky130_fd_pr__res_generic_po w=1 l=2

* load the core with 0.5 pF a side, OTA outputs joined to the feedback side through
* sources that read their current
xdut vinp vinn outp outn resp resn sp sn cmfb refp refn vcmi vcm
+ ph1 ph1b ph1e ph2 ph2b
+ up1 up2 up3 up4 up5 up6 upb1 upb2 upb3 upb4 upb5 upb6
+ dn1 dn2 dn3 dn4 dn5 dn6 dnb1 dnb2 dnb3 dnb4 dnb5 dnb6
+ vbn vcp vbp vdd_core 0 mdac_core
voutp resp outp 0
voutn resn outn 0
xclp resp 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1 m=1
xcln resn 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1 m=1

* The probe ports are held through 1 ohm at the operating point and the gm run, and left
* to the core through 1e15 ohm in the transient. c_short puts 1 F on the residue in the
* gm run only.
.param hold_sp=0.73 hold_sn=0.73 hold_cmfb=0.6 r_hold=1 c_short=1e-18
vhsp hsp 0 dc {hold_sp} ac 0
vhsn hsn 0 dc {hold_sn} ac 0
vhcm hcm 0 {hold_cmfb}
rhsp hsp sp {r_hold}
rhsn hsn sn {r_hold}
rhcm hcm cmfb {r_hold}
cshp resp 0 {c_short}
cshn resn 0 {c_short}

* Start the CMFB node at VBP and the residue at VCM, because only capacitors reach
* the CMFB node and the operating point would leave it at zero.
.param cmfb_start=0.6
.ic v(cmfb)={cmfb_start} v(resp)=0.9 v(resn)=0.9
.options reltol=1e-4

.control
set num_threads=1
save vcmi vbp resp resn sp sn cmfb vddcore#branch voutp#branch voutn#branch

* take VBP and VCMI from a first operating point, then free the probe ports
op
let vbp_op = v(vbp)
let vcmi_op = v(vcmi)
alterparam cmfb_start = $&vbp_op
alterparam hold_cmfb = $&vbp_op
alterparam hold_sp = $&vcmi_op
alterparam hold_sn = $&vcmi_op
alterparam r_hold = 1e15
reset

tran 0.2n 8400n 0 1n
let vres = v(resp) - v(resn)
let vin = v(sn) - v(sp)
let vocm = (v(resp) + v(resn)) / 2

* read the settled end of each hold
meas tran res0 find vres at=2040n
meas tran in0 find vin at=2040n
meas tran res1 find vres at=4140n
meas tran in1 find vin at=4140n
meas tran res2 find vres at=6240n
meas tran in2 find vin at=6240n
meas tran res3 find vres at=8340n
meas tran in3 find vin at=8340n
meas tran cm0 find vocm at=2040n

* take the secant gain and the gain at the common mode
let dc_gain_db = 20 * log10((res0 - res1) / (in0 - in1))
let gain_cm_db = 20 * log10((res2 - res3) / (in2 - in3))
let swing_mv = 500 * (res0 - res1)
let vocm_mv = cm0 * 1000
echo "dc_gain_db = $&dc_gain_db"
echo "gain_cm_db = $&gain_cm_db"
echo "swing_mv = $&swing_mv"
echo "vocm_mv = $&vocm_mv"

* read the probe ports and the core supply late in the third hold
meas tran tr_sp find v(sp) at=6240n
meas tran tr_sn find v(sn) at=6240n
meas tran tr_cmfb find v(cmfb) at=6240n
* Average the supply current, because a source current rings from one time point to the next.
meas tran tr_idd avg i(vddcore) from=6204n to=6240n
meas tran tr_ocm find vocm at=6240n
set idd_tran = $&tr_idd
set ocm_tran = $&tr_ocm

* hold the probe ports there and compare the operating point
alterparam hold_sp = $&tr_sp
alterparam hold_sn = $&tr_sn
alterparam hold_cmfb = $&tr_cmfb
alterparam r_hold = 1
alterparam c_short = 1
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
  echo "operating point differs from the transient by over 2 %, no gm figure"
else
  * drive the summing nodes in antiphase with the residue shorted, and read the OTA output current
  alter @vhsp[acmag] = 0.5
  alter @vhsn[acmag] = 0.5
  alter @vhsn[acphase] = 180
  ac lin 1 1k 1k
  let gm = mag(voutp#branch - voutn#branch) / mag(v(sn) - v(sp))
  let gm_ms = gm * 1000
  echo "gm_ms = $&gm_ms"
end
.endc
.end
