* Loop gain in amplify
.include $ROOT/netlist/mdac_core.spice

* supplies, references through 20 ohm, VCM ladder and bias
.include $ROOT/benches/core_pins.inc

* clock and code drivers, each a source through 50 ohm and two inverters
.include $ROOT/benches/drivers.inc

* Drive the clocks through 50 ohm. They hold amplify in the small-signal runs and
* give three conversions ending in a long amplify phase in the transient, up to t_end.
.param t_end=600n
vph1 ph1_src 0 dc 0 pwl(0 {vdd} 47n {vdd} 47.2n 0 100n 0 100.2n {vdd} 147n {vdd} 147.2n 0 200n 0 200.2n {vdd} 247n {vdd} 247.2n 0)
xdph1 ph1_src ph1 ph1b vdd 0 drive
vph1e ph1e_src 0 dc 0 pwl(0 {vdd} 46n {vdd} 46.2n 0 100n 0 100.2n {vdd} 146n {vdd} 146.2n 0 200n 0 200.2n {vdd} 246n {vdd} 246.2n 0)
xdph1e ph1e_src ph1e ph1eb vdd 0 drive
vph2 ph2_src 0 dc {vdd} pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 250n 0 250.2n {vdd} {t_end} {vdd} {t_end+0.2e-9} 0)
xdph2 ph2_src ph2 ph2b vdd 0 drive

* select code 0, units 1 to 3 up
vup1 up1_src 0 dc {vdd} pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 250n 0 250.2n {vdd} {t_end} {vdd} {t_end+0.2e-9} 0)
xdup1 up1_src up1 upb1 vdd 0 drive
vdn1 dn1_src 0 dc 0 pwl(0 0)
xddn1 dn1_src dn1 dnb1 vdd 0 drive
vup2 up2_src 0 dc {vdd} pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 250n 0 250.2n {vdd} {t_end} {vdd} {t_end+0.2e-9} 0)
xdup2 up2_src up2 upb2 vdd 0 drive
vdn2 dn2_src 0 dc 0 pwl(0 0)
xddn2 dn2_src dn2 dnb2 vdd 0 drive
vup3 up3_src 0 dc {vdd} pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 250n 0 250.2n {vdd} {t_end} {vdd} {t_end+0.2e-9} 0)
xdup3 up3_src up3 upb3 vdd 0 drive
vdn3 dn3_src 0 dc 0 pwl(0 0)
xddn3 dn3_src dn3 dnb3 vdd 0 drive
vup4 up4_src 0 dc 0 pwl(0 0)
xdup4 up4_src up4 upb4 vdd 0 drive
vdn4 dn4_src 0 dc {vdd} pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 250n 0 250.2n {vdd} {t_end} {vdd} {t_end+0.2e-9} 0)
xddn4 dn4_src dn4 dnb4 vdd 0 drive
vup5 up5_src 0 dc 0 pwl(0 0)
xdup5 up5_src up5 upb5 vdd 0 drive
vdn5 dn5_src 0 dc {vdd} pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 250n 0 250.2n {vdd} {t_end} {vdd} {t_end+0.2e-9} 0)
xddn5 dn5_src dn5 dnb5 vdd 0 drive
vup6 up6_src 0 dc 0 pwl(0 0)
xdup6 up6_src up6 upb6 vdd 0 drive
vdn6 dn6_src 0 dc {vdd} pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 250n 0 250.2n {vdd} {t_end} {vdd} {t_end+0.2e-9} 0)
xddn6 dn6_src dn6 dnb6 vdd 0 drive

* hold the inputs at 0.9 V through 100 ohm
vinp vinp_src 0 0.9
vinn vinn_src 0 0.9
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

* add the test mux and its pins, 10 pF per side, selected by test_on
.param test_on=0
vtest test 0 {test_on*vdd}
xmux resp resn testp testn test vdd 0 testmux
xctestp 0 testp sky130_fd_pr__cap_mim_m3_1 w=31.3 l=31.3 m=5
xctestn 0 testn sky130_fd_pr__cap_mim_m3_1 w=31.3 l=31.3 m=5

* Hold the floating nodes at DC only. The inductors are 1 MH because a 1 kH hold gathers
* enough current in the long test-mode transient to move the held output common mode by 2 %.
.param hold_sp=0.73 hold_sn=0.73 hold_cmfb=0.6 hold_ocm=0.9 hold_outputs=0
vhsp hsp 0 {hold_sp}
vhsn hsn 0 {hold_sn}
lhsp hsp sp 1meg
lhsn hsn sn 1meg

* Hold CMFB in the transient. In the operating point that is compared with it, the
* outputs are held at the transient's common mode instead and CMFB servoes the current
* of that hold to zero, because the output common mode moves by tens of millivolts for
* a millivolt at CMFB and a held CMFB would judge it ill-conditioned. The servo moves
* CMFB by at most 100 mV, so that the stepping of a failing first solution can't drive
* the loads to absurd gate voltages, and it is switched off for the small-signal runs,
* whose huge inductor impedances it would amplify into a singular matrix.
.param servo=0
vhocm hocm 0 {hold_ocm}
vhsense hocm hcom 0
rhop hcom hop {1 + (1 - hold_outputs) * 1e15}
rhon hcom hon {1 + (1 - hold_outputs) * 1e15}
lhop hop resp 1meg
lhon hon resn 1meg
bhcm hcm 0 v = {hold_cmfb} + 0.1 * tanh({servo} * i(vhsense) / 0.1)
lhcm hcm cmfb 1meg

* Start the residue at VCM, so the CMFB capacitors begin with their settled charge.
.ic v(resp)=0.9 v(resn)=0.9
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

* The deck keeps the default sparse solver. On the merged extraction at 27 C, KLU took about
* 39 Newton iterations an accepted time point in the first transient, against 3.5 for the
* sparse solver, and the run at tt did not finish in 30 minutes.

* Both loops are broken at the OTA outputs by a Middlebrook probe: a voltage and a
* current injection, differential then common mode, combined as
* T = (Tv Ti - 1) / (Tv + Ti + 2).
.control
set num_threads=1
save vcmi vbp sp sn cmfb resp resn outp outn vddcore#branch vprobep#branch vproben#branch

* start the holds at VCMI and VBP from a first operating point
op
let vbp_op = v(vbp)
let vcmi_op = v(vcmi)
set vbp_dc = $&vbp_op
set vcmi_dc = $&vcmi_op

* normal load, then the test-mode load
set cases_ok = 1
foreach test_level 0 1
  * The test-mode load slows the common-mode loop, so its amplify phase runs to the end
  * of a 2 us hold before the nodes are read.
  if $test_level = 0
    echo "load: next stage, test mux off"
    set t_stop = 600e-9
  else
    echo "load: next stage, test mux on with 10 pF test pins"
    set t_stop = 2600e-9
  end
  alterparam test_on = $test_level
  alterparam t_end = $t_stop
  alterparam hold_sp = $vcmi_dc
  alterparam hold_sn = $vcmi_dc
  alterparam hold_cmfb = $vbp_dc
  alterparam hold_outputs = 0
  alterparam servo = 0
  reset

  * Run into amplify and read the settled nodes, at ngspice's default vntol and abstol,
  * because tighter ones stall the sparse solver at the clock edges (at ff_hot, with vntol
  * 1e-7 and abstol 1e-13). Use KLU, because with the array drawn by columns the sparse
  * solver lost the time step in the first picoseconds of the test-mode case at ss_cold,
  * ss_hot and ff_hot. The reset before the operating point returns to the deck's tolerances.
  option reltol=1e-4 vntol=1e-6 abstol=1e-12 klu
  tran 0.2n $t_stop 0 0.5n
  let tjudge = $t_stop - 4e-9
  meas tran tr_sp find v(sp) at=$&tjudge
  meas tran tr_sn find v(sn) at=$&tjudge
  meas tran tr_cmfb find v(cmfb) at=$&tjudge
  * Average the supply current, because a source current rings from one time point to the
  * next.
  let tstart = tjudge - 36e-9
  meas tran tr_idd avg i(vddcore) from=$&tstart to=$&tjudge
  meas tran tr_resp find v(resp) at=$&tjudge
  meas tran tr_resn find v(resn) at=$&tjudge
  let tr_ocm = (tr_resp + tr_resn) / 2
  set idd_tran = $&tr_idd
  set ocm_tran = $&tr_ocm
  set cmfb_tran = $&tr_cmfb

  * hold the summing nodes and the output common mode, and compare the operating point
  alterparam hold_sp = $&tr_sp
  alterparam hold_sn = $&tr_sn
  alterparam hold_cmfb = $&tr_cmfb
  alterparam hold_ocm = $&tr_ocm
  alterparam hold_outputs = 1
  alterparam servo = -1e6
  reset
  op
  let idd_core_ua = -i(vddcore) * 1e6
  let idd_core_tran_ua = -1e6 * $idd_tran
  let cmfb_mv = v(cmfb) * 1000
  let cmfb_tran_mv = $cmfb_tran * 1000
  let ocm_mv = (v(resp) + v(resn)) / 2 * 1000
  let ocm_tran_mv = $ocm_tran * 1000
  echo "idd_core_ua = $&idd_core_ua"
  echo "idd_core_tran_ua = $&idd_core_tran_ua"
  echo "cmfb_mv = $&cmfb_mv"
  echo "cmfb_tran_mv = $&cmfb_tran_mv"
  echo "ocm_mv = $&ocm_mv"
  echo "ocm_tran_mv = $&ocm_tran_mv"
  if $test_level = 1
    set ocm_hold = $&ocm_tran_mv
  end
  let op_ok = (abs(idd_core_ua / idd_core_tran_ua - 1) lt 0.02) and (abs(cmfb_mv / cmfb_tran_mv - 1) lt 0.02)

  if op_ok = 0
    echo "operating point differs from the transient by over 2 %, no phase margin"
    set cases_ok = 0
  else
    * hold CMFB where the servo put it
    let cmfb_op = cmfb_mv / 1000
    alterparam hold_cmfb = $&cmfb_op
    alterparam servo = 0
    reset

    * inject differential voltage, then current
    alter @vprobep[acmag] = 0.5
    alter @vproben[acmag] = 0.5
    alter @vproben[acphase] = 180
    ac dec 40 1k 10g
    set run1 = $curplot
    alter @vprobep[acmag] = 0
    alter @vproben[acmag] = 0
    alter @iprobep[acmag] = 0.5
    alter @iproben[acmag] = 0.5
    alter @iproben[acphase] = 180
    ac dec 40 1k 10g
    set run2 = $curplot

    * inject common-mode voltage, then current
    alter @iprobep[acmag] = 0
    alter @iproben[acmag] = 0
    alter @iproben[acphase] = 0
    alter @vprobep[acmag] = 0.5
    alter @vproben[acmag] = 0.5
    alter @vproben[acphase] = 0
    ac dec 40 1k 10g
    set run3 = $curplot
    alter @vprobep[acmag] = 0
    alter @vproben[acmag] = 0
    alter @iprobep[acmag] = 0.5
    alter @iproben[acmag] = 0.5
    ac dec 40 1k 10g
    set run4 = $curplot
    alter @iprobep[acmag] = 0
    alter @iproben[acmag] = 0

    * combine the four runs
    let tv_dm = -({$run1}.outp - {$run1}.outn) / ({$run1}.resp - {$run1}.resn)
    let ti_dm = ({$run2}.vprobep#branch - {$run2}.vproben#branch) / (1 - ({$run2}.vprobep#branch - {$run2}.vproben#branch))
    let tv_cm = -({$run3}.outp + {$run3}.outn) / ({$run3}.resp + {$run3}.resn)
    let ti_cm = ({$run4}.vprobep#branch + {$run4}.vproben#branch) / (1 - ({$run4}.vprobep#branch + {$run4}.vproben#branch))
    let t_dm = (tv_dm * ti_dm - 1) / (tv_dm + ti_dm + 2)
    let t_cm = (tv_cm * ti_cm - 1) / (tv_cm + ti_cm + 2)
    let dm_db = db(t_dm)
    let cm_db = db(t_cm)
    let dm_deg = cph(t_dm) * 180 / pi
    let cm_deg = cph(t_cm) * 180 / pi
    let dm_low_db = dm_db[40]
    let cm_low_db = cm_db[40]
    echo "loop_dm_10k_db = $&dm_low_db"
    echo "loop_cm_10k_db = $&cm_low_db"
    if $test_level = 1
      set cm_hold_db = $&cm_low_db
    end

    * read the phase margin at 0 dB
    meas ac f_dm when dm_db=0 fall=last
    meas ac f_cm when cm_db=0 fall=last
    meas ac ph_dm find dm_deg at=f_dm
    meas ac ph_cm find cm_deg at=f_cm
    let pm_dm_deg = 180 + ph_dm
    let pm_cm_deg = 180 + ph_cm

    * The continuous phase can start a turn away, so bring each margin into -180 to 180 deg.
    while pm_dm_deg > 180
      let pm_dm_deg = pm_dm_deg - 360
    end
    while pm_dm_deg le -180
      let pm_dm_deg = pm_dm_deg + 360
    end
    while pm_cm_deg > 180
      let pm_cm_deg = pm_cm_deg - 360
    end
    while pm_cm_deg le -180
      let pm_cm_deg = pm_cm_deg + 360
    end
    let f_dm_mhz = f_dm / 1e6
    let f_cm_mhz = f_cm / 1e6
    echo "f_dm_mhz = $&f_dm_mhz"
    echo "f_cm_mhz = $&f_cm_mhz"
    if $test_level = 0
      set dm_normal = $&pm_dm_deg
      set cm_normal = $&pm_cm_deg
    else
      set dm_test = $&pm_dm_deg
      set cm_test = $&pm_cm_deg
    end
  end
end

* The output common mode at the end of the hold is judged from the transient alone, and
* printed only with the loop gain of the common-mode loop under that load.
if $cases_ok = 1
  echo "test-mode hold: output common mode $ocm_hold mV, common-mode loop gain $cm_hold_db dB at 10 kHz"
  echo "ocm_hold_mv = $ocm_hold"
  echo "loop_cm_hold_db = $cm_hold_db"
end

* Print the margins only when both loads gave them, so a load without a figure fails the row.
if $cases_ok = 1
  echo "next-stage load: pm_dm $dm_normal deg, pm_cm $cm_normal deg"
  echo "test-mode load: pm_dm $dm_test deg, pm_cm $cm_test deg"
  echo "pm_dm_deg = $dm_normal"
  echo "pm_cm_deg = $cm_normal"
  echo "pm_dm_deg = $dm_test"
  echo "pm_cm_deg = $cm_test"
  echo "pm_dm_next_deg = $dm_normal"
  echo "pm_cm_next_deg = $cm_normal"
  echo "pm_dm_test_deg = $dm_test"
  echo "pm_cm_test_deg = $cm_test"
else
  echo "a load gave no phase margin, so neither is printed"
end
.endc
.end
