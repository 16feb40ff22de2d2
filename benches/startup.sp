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
xrph1 ph1_src ph1_in sky130_fd_pr__res_generic_po w=2 l=2
xrph2 ph2_src ph2_in sky130_fd_pr__res_generic_po w=2 l=2
xi1 ph1_in ph1b vdd 0 drive_inv
xi2 ph1b ph1 vdd 0 drive_inv
xi3 ph2_in ph2b vdd 0 drive_inv
xi4 ph2b ph2 vdd 0 drive_inv
xi5 ph1_in ph1br vddr 0 drive_inv
xi6 ph1br ph1r vddr 0 drive_inv
xi7 ph2_in ph2br vddr 0 drive_inv
xi8 ph2br ph2r vddr 0 drive_inv

* start one copy by EN
xbias_en en low high vcmi_en vbn_en vcp_en vbp_en vdd 0 bias
xota_en vcmi_en vcmi_en outp_en outn_en cmfb_en vbn_en vcp_en vbp_en vdd 0 ota
xcm_en outp_en outn_en vcm vbp_en cmfb_en ph1 ph1b ph2 ph2b vdd 0 cmfb
xrst_en outp_en outn_en ph1 ph1b vdd 0 sw_reset
xclp_en outp_en 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1 m=1
xcln_en outn_en 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1 m=1

* start one copy by the supply ramp
xbias_ramp highr low high vcmi_ramp vbn_ramp vcp_ramp vbp_ramp vddr 0 bias
xota_ramp vcmi_ramp vcmi_ramp outp_ramp outn_ramp cmfb_ramp vbn_ramp vcp_ramp vbp_ramp vddr 0 ota
xcm_ramp outp_ramp outn_ramp vcm vbp_ramp cmfb_ramp ph1r ph1br ph2r ph2br vddr 0 cmfb
xrst_ramp outp_ramp outn_ramp ph1r ph1br vddr 0 sw_reset
xclp_ramp outp_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1 m=1
xcln_ramp outn_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1 m=1

* run a reference copy from the operating point
xbias_ref high low high vcmi_ref vbn_ref vcp_ref vbp_ref vdd 0 bias
xota_ref vcmi_ref vcmi_ref outp_ref outn_ref cmfb_ref vbn_ref vcp_ref vbp_ref vdd 0 ota
xcm_ref outp_ref outn_ref vcm vbp_ref cmfb_ref ph1 ph1b ph2 ph2b vdd 0 cmfb
xrst_ref outp_ref outn_ref ph1 ph1b vdd 0 sw_reset
xclp_ref outp_ref 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1 m=1
xcln_ref outn_ref 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1 m=1

* Each copy is sampled once a clock period, 45 ns into sampling, so switching
* glitches are not taken for start-up. A stage whose bias never starts would read
* as settled against its own leakage, so every copy is judged against the running
* reference, which must lie between 60 and 180 uA.
.control
set num_threads=1
save @m.xota_en.xm0.msky130_fd_pr__nfet_01v8[id] @m.xota_ramp.xm0.msky130_fd_pr__nfet_01v8[id] @m.xota_ref.xm0.msky130_fd_pr__nfet_01v8[id]
tran 1n 4u 0 5n
linearize
let ien = @m.xota_en.xm0.msky130_fd_pr__nfet_01v8[id]
let iramp = @m.xota_ramp.xm0.msky130_fd_pr__nfet_01v8[id]
let iref = @m.xota_ref.xm0.msky130_fd_pr__nfet_01v8[id]

* check the reference at the last sample
let ref_a = iref[3945]
let ref_ua = ref_a * 1e6
echo "tail_ref_ua = $&ref_ua"

* find the last sample outside the 1 % band
let last_en = 0
let last_ramp = 0
let n = 0
while n < 40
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
  if (last_en eq 3945) or (last_ramp eq 3945)
    echo "tail current still outside the band at 4 us, no start-up figure"
  else
    echo "t_start_us = $&t_start_us"
  end
end
.endc
.end
