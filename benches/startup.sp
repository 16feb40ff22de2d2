* Bias start-up

* feed a steady supply and a 1 us ramp from zero
vdd vdd 0 {vdd}
vramp vddr 0 pwl(0 0 1u {vdd})
vlow low_src 0 0
xrlow low_src low sky130_fd_pr__res_generic_po w=1 l=20
vhigh high_src 0 {vdd}
xrhigh high_src high sky130_fd_pr__res_generic_po w=1 l=20
xrhighr vddr highr sky130_fd_pr__res_generic_po w=1 l=20

* raise EN at 0.2 us
ven en_src 0 pwl(0 0 0.2u 0 0.2002u {vdd})
xren en_src en sky130_fd_pr__res_generic_po w=2 l=2

* divide the steady supply for VCM
xrv1 vdd vcm 0 sky130_fd_pr__res_high_po w=0.69 l=24
xrv2 vcm 0 0 sky130_fd_pr__res_high_po w=0.69 l=24
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1

* Drive inverter with the fingers of a kit inv_4 and the junction areas of the kit's layout.
* Each device is one finger with m=4 and mult=4, so it keeps the finger's model but is
* evaluated once.
.subckt drive_inv in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 as=0.128375 pd=0.92 ps=1.37 m=4 mult=4
xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 as=0.1975 pd=1.27 ps=1.895 m=4 mult=4
.ends drive_inv

* clock the CMFB through 50 ohm, from each supply
vph1 ph1_src 0 pulse({vdd} 0 47n 0.2n 0.2n 52.6n 100n)
vph2 ph2_src 0 pulse(0 {vdd} 50n 0.2n 0.2n 46.8n 100n)
vph1e ph1e_src 0 pulse({vdd} 0 46n 0.2n 0.2n 53.6n 100n)
xrph1 ph1_src ph1_in sky130_fd_pr__res_generic_po w=2 l=2
xrph2 ph2_src ph2_in sky130_fd_pr__res_generic_po w=2 l=2
xrph1e ph1e_src ph1e_in sky130_fd_pr__res_generic_po w=2 l=2
xi1 ph1_in ph1b vdd 0 drive_inv
xi2 ph1b ph1 vdd 0 drive_inv
xi3 ph2_in ph2b vdd 0 drive_inv
xi4 ph2b ph2 vdd 0 drive_inv
xi5 ph1_in ph1br vddr 0 drive_inv
xi6 ph1br ph1r vddr 0 drive_inv
xi7 ph2_in ph2br vddr 0 drive_inv
xi8 ph2br ph2r vddr 0 drive_inv
xi9 ph1e_in ph1eb vdd 0 drive_inv
xi10 ph1eb ph1e vdd 0 drive_inv
xi11 ph1e_in ph1ebr vddr 0 drive_inv
xi12 ph1ebr ph1er vddr 0 drive_inv

* Each copy's OTA inputs are summing nodes of the array's size (1.28 pF of half-units and
* about 0.3 pF of wiring and gate a side), which the top-plate switches put on VCMI in every
* PH1E as in the stage.

* start one copy by EN
xbias_en en low high vcmi_en vbn_en vcp_en vbp_en vdd 0 bias
xtopp_en vcmi_en sp_en ph1e 0 sw_top
xtopn_en vcmi_en sn_en ph1e 0 sw_top
xcsp_en sp_en 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27 mf=1 m=1
xcsn_en sn_en 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27 mf=1 m=1
xota_en sp_en sn_en outp_en outn_en cmfb_en vbn_en vcp_en vbp_en vdd 0 ota
xcm_en outp_en outn_en vcm vbp_en cmfb_en ph1 ph1b ph2 ph2b vdd 0 cmfb
xrst_en outp_en outn_en ph1 ph1b vdd 0 sw_reset
xclp_en outp_en 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1 m=1
xcln_en outn_en 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1 m=1

* start one copy by the supply ramp
xbias_ramp highr low high vcmi_ramp vbn_ramp vcp_ramp vbp_ramp vddr 0 bias
xtopp_ramp vcmi_ramp sp_ramp ph1er 0 sw_top
xtopn_ramp vcmi_ramp sn_ramp ph1er 0 sw_top
xcsp_ramp sp_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27 mf=1 m=1
xcsn_ramp sn_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27 mf=1 m=1
xota_ramp sp_ramp sn_ramp outp_ramp outn_ramp cmfb_ramp vbn_ramp vcp_ramp vbp_ramp vddr 0 ota
xcm_ramp outp_ramp outn_ramp vcm vbp_ramp cmfb_ramp ph1r ph1br ph2r ph2br vddr 0 cmfb
xrst_ramp outp_ramp outn_ramp ph1r ph1br vddr 0 sw_reset
xclp_ramp outp_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1 m=1
xcln_ramp outn_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1 m=1

* run a reference copy from the operating point
xbias_ref high low high vcmi_ref vbn_ref vcp_ref vbp_ref vdd 0 bias
xtopp_ref vcmi_ref sp_ref ph1e 0 sw_top
xtopn_ref vcmi_ref sn_ref ph1e 0 sw_top
xcsp_ref sp_ref 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27 mf=1 m=1
xcsn_ref sn_ref 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27 mf=1 m=1
xota_ref sp_ref sn_ref outp_ref outn_ref cmfb_ref vbn_ref vcp_ref vbp_ref vdd 0 ota
xcm_ref outp_ref outn_ref vcm vbp_ref cmfb_ref ph1 ph1b ph2 ph2b vdd 0 cmfb
xrst_ref outp_ref outn_ref ph1 ph1b vdd 0 sw_reset
xclp_ref outp_ref 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1 m=1
xcln_ref outn_ref 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1 m=1

* hold a copy's top-plate switches open for the buffer's loop
xbias_open high low high vcmi_open vbn_open vcp_open vbp_open vdd 0 bias
xtopp_open vcmi_open sp_open low 0 sw_top
xtopn_open vcmi_open sn_open low 0 sw_top
xcsp_open sp_open 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27 mf=1 m=1
xcsn_open sn_open 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27 mf=1 m=1

* drive the replica nodes in the AC run alone
iclosed 0 xbias_ref.replica dc 0 ac 1
iopen 0 xbias_open.replica dc 0 ac 1

* Each copy is sampled once a clock period, 45 ns into sampling, so switching
* glitches are not taken for start-up. A stage whose bias never starts would read
* as settled against its own leakage, so every copy is judged against the running
* reference, which must lie between 60 and 180 uA.
.control
set num_threads=1
save @m.xota_en.xm0.msky130_fd_pr__nfet_01v8[id] @m.xota_ramp.xm0.msky130_fd_pr__nfet_01v8[id] @m.xota_ref.xm0.msky130_fd_pr__nfet_01v8[id]
save vcmi_ref vcmi_open xbias_ref.replica xbias_open.replica
tran 1n 3u 0 5n
linearize
let ien = @m.xota_en.xm0.msky130_fd_pr__nfet_01v8[id]
let iramp = @m.xota_ramp.xm0.msky130_fd_pr__nfet_01v8[id]
let iref = @m.xota_ref.xm0.msky130_fd_pr__nfet_01v8[id]

* check the reference at the last sample
let ref_a = iref[2945]
let ref_ua = ref_a * 1e6
echo "tail_ref_ua = $&ref_ua"

* find the last sample outside the 1 % band
let last_en = 0
let last_ramp = 0
let n = 0
while n < 30
  let k = n * 100 + 45
  if abs(ien[k] / ref_a - 1) gt 0.01
    let last_en = k
  end
  if abs(iramp[k] / ref_a - 1) gt 0.01
    let last_ramp = k
  end
  let n = n + 1
end

* time from EN and from VDD at 90 % to the next sample
let start_en_us = (last_en + 100 - 200) / 1000
let start_ramp_us = (last_ramp + 100 - 900) / 1000
let t_start_us = max(start_en_us, start_ramp_us)
echo "start_en_us = $&start_en_us"
echo "start_ramp_us = $&start_ramp_us"
if (ref_ua lt 60) or (ref_ua gt 180)
  echo "reference tail current out of range, no start-up figure"
else
  if (last_en eq 2945) or (last_ramp eq 2945)
    echo "tail current still outside the band at 3 us, no start-up figure"
  else
    echo "t_start_us = $&t_start_us"
  end
end

* The follower's whole output is its feedback, so its loop gain is H/(1 - H) from the
* closed-loop gain H between the replica node and VCMI. The reference copy's switches are
* closed at the operating point, the other copy's open.
op
ac dec 20 1k 10g
let hclosed = v(vcmi_ref)/v(xbias_ref.replica)
let hopen = v(vcmi_open)/v(xbias_open.replica)
let tclosed = hclosed/(1 - hclosed)
let topen = hopen/(1 - hopen)
let tclosed_db = db(tclosed)
let topen_db = db(topen)
let tclosed_deg = 180/pi*cph(tclosed)
let topen_deg = 180/pi*cph(topen)
meas ac fc_closed when tclosed_db=0
meas ac phase_closed find tclosed_deg when tclosed_db=0
meas ac fc_open when topen_db=0
meas ac phase_open find topen_deg when topen_db=0
let pm_closed = 180 + phase_closed
let pm_open = 180 + phase_open
let pm_vcmi_deg = min(pm_closed, pm_open)
echo "VCMI buffer: crossover $&fc_closed Hz and $&pm_closed deg with the switches closed, $&fc_open Hz and $&pm_open deg open"
echo "pm_vcmi_deg = $&pm_vcmi_deg"
.endc
.end
