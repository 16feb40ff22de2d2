* MDAC core step response at 10 MS/s
.include $ROOT/netlist/mdac_core.spice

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

* drive the clocks through 50 ohm and two kit inverters
vph1 ph1_src 0 pulse({vdd} 0 47n 0.2n 0.2n 52.6n 100n)
vph1e ph1e_src 0 pulse({vdd} 0 46n 0.2n 0.2n 53.6n 100n)
vph2 ph2_src 0 pulse(0 {vdd} 50n 0.2n 0.2n 46.8n 100n)
xrph1 ph1_src ph1_in sky130_fd_pr__res_generic_po w=2 l=2
xiph1b ph1_in 0 0 vdd vdd ph1b sky130_fd_sc_hd__inv_4
xiph1 ph1b 0 0 vdd vdd ph1 sky130_fd_sc_hd__inv_4
xrph1e ph1e_src ph1e_in sky130_fd_pr__res_generic_po w=2 l=2
xiph1eb ph1e_in 0 0 vdd vdd ph1eb sky130_fd_sc_hd__inv_4
xiph1e ph1eb 0 0 vdd vdd ph1e sky130_fd_sc_hd__inv_4
xrph2 ph2_src ph2_in sky130_fd_pr__res_generic_po w=2 l=2
xiph2b ph2_in 0 0 vdd vdd ph2b sky130_fd_sc_hd__inv_4
xiph2 ph2b 0 0 vdd vdd ph2 sky130_fd_sc_hd__inv_4

* set the thermometer code, high only in amplify
vup1 up1_src 0 pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 350n 0 350.2n {vdd} 397n {vdd} 397.2n 0 450n 0 450.2n {vdd} 497n {vdd} 497.2n 0 550n 0 550.2n {vdd} 597n {vdd} 597.2n 0 650n 0 650.2n {vdd} 697n {vdd} 697.2n 0 750n 0 750.2n {vdd} 797n {vdd} 797.2n 0 850n 0 850.2n {vdd} 897n {vdd} 897.2n 0 1050n 0 1050.2n {vdd} 1097n {vdd} 1097.2n 0 1150n 0 1150.2n {vdd} 1197n {vdd} 1197.2n 0)
xrup1 up1_src up1_in sky130_fd_pr__res_generic_po w=2 l=2
xiupb1 up1_in 0 0 vdd vdd upb1 sky130_fd_sc_hd__inv_4
xiup1 upb1 0 0 vdd vdd up1 sky130_fd_sc_hd__inv_4
vdn1 dn1_src 0 pwl(0 0 250n 0 250.2n {vdd} 297n {vdd} 297.2n 0 950n 0 950.2n {vdd} 997n {vdd} 997.2n 0)
xrdn1 dn1_src dn1_in sky130_fd_pr__res_generic_po w=2 l=2
xidnb1 dn1_in 0 0 vdd vdd dnb1 sky130_fd_sc_hd__inv_4
xidn1 dnb1 0 0 vdd vdd dn1 sky130_fd_sc_hd__inv_4
vup2 up2_src 0 pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 350n 0 350.2n {vdd} 397n {vdd} 397.2n 0 450n 0 450.2n {vdd} 497n {vdd} 497.2n 0 650n 0 650.2n {vdd} 697n {vdd} 697.2n 0 850n 0 850.2n {vdd} 897n {vdd} 897.2n 0 1050n 0 1050.2n {vdd} 1097n {vdd} 1097.2n 0 1150n 0 1150.2n {vdd} 1197n {vdd} 1197.2n 0)
xrup2 up2_src up2_in sky130_fd_pr__res_generic_po w=2 l=2
xiupb2 up2_in 0 0 vdd vdd upb2 sky130_fd_sc_hd__inv_4
xiup2 upb2 0 0 vdd vdd up2 sky130_fd_sc_hd__inv_4
vdn2 dn2_src 0 pwl(0 0 250n 0 250.2n {vdd} 297n {vdd} 297.2n 0 550n 0 550.2n {vdd} 597n {vdd} 597.2n 0 750n 0 750.2n {vdd} 797n {vdd} 797.2n 0 950n 0 950.2n {vdd} 997n {vdd} 997.2n 0)
xrdn2 dn2_src dn2_in sky130_fd_pr__res_generic_po w=2 l=2
xidnb2 dn2_in 0 0 vdd vdd dnb2 sky130_fd_sc_hd__inv_4
xidn2 dnb2 0 0 vdd vdd dn2 sky130_fd_sc_hd__inv_4
vup3 up3_src 0 pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 350n 0 350.2n {vdd} 397n {vdd} 397.2n 0 450n 0 450.2n {vdd} 497n {vdd} 497.2n 0 650n 0 650.2n {vdd} 697n {vdd} 697.2n 0 850n 0 850.2n {vdd} 897n {vdd} 897.2n 0 1050n 0 1050.2n {vdd} 1097n {vdd} 1097.2n 0 1150n 0 1150.2n {vdd} 1197n {vdd} 1197.2n 0)
xrup3 up3_src up3_in sky130_fd_pr__res_generic_po w=2 l=2
xiupb3 up3_in 0 0 vdd vdd upb3 sky130_fd_sc_hd__inv_4
xiup3 upb3 0 0 vdd vdd up3 sky130_fd_sc_hd__inv_4
vdn3 dn3_src 0 pwl(0 0 250n 0 250.2n {vdd} 297n {vdd} 297.2n 0 550n 0 550.2n {vdd} 597n {vdd} 597.2n 0 750n 0 750.2n {vdd} 797n {vdd} 797.2n 0 950n 0 950.2n {vdd} 997n {vdd} 997.2n 0)
xrdn3 dn3_src dn3_in sky130_fd_pr__res_generic_po w=2 l=2
xidnb3 dn3_in 0 0 vdd vdd dnb3 sky130_fd_sc_hd__inv_4
xidn3 dnb3 0 0 vdd vdd dn3 sky130_fd_sc_hd__inv_4
vup4 up4_src 0 pwl(0 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 450n 0 450.2n {vdd} 497n {vdd} 497.2n 0 650n 0 650.2n {vdd} 697n {vdd} 697.2n 0 850n 0 850.2n {vdd} 897n {vdd} 897.2n 0 1050n 0 1050.2n {vdd} 1097n {vdd} 1097.2n 0)
xrup4 up4_src up4_in sky130_fd_pr__res_generic_po w=2 l=2
xiupb4 up4_in 0 0 vdd vdd upb4 sky130_fd_sc_hd__inv_4
xiup4 upb4 0 0 vdd vdd up4 sky130_fd_sc_hd__inv_4
vdn4 dn4_src 0 pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 250n 0 250.2n {vdd} 297n {vdd} 297.2n 0 350n 0 350.2n {vdd} 397n {vdd} 397.2n 0 550n 0 550.2n {vdd} 597n {vdd} 597.2n 0 750n 0 750.2n {vdd} 797n {vdd} 797.2n 0 950n 0 950.2n {vdd} 997n {vdd} 997.2n 0 1150n 0 1150.2n {vdd} 1197n {vdd} 1197.2n 0)
xrdn4 dn4_src dn4_in sky130_fd_pr__res_generic_po w=2 l=2
xidnb4 dn4_in 0 0 vdd vdd dnb4 sky130_fd_sc_hd__inv_4
xidn4 dnb4 0 0 vdd vdd dn4 sky130_fd_sc_hd__inv_4
vup5 up5_src 0 pwl(0 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 650n 0 650.2n {vdd} 697n {vdd} 697.2n 0 1050n 0 1050.2n {vdd} 1097n {vdd} 1097.2n 0)
xrup5 up5_src up5_in sky130_fd_pr__res_generic_po w=2 l=2
xiupb5 up5_in 0 0 vdd vdd upb5 sky130_fd_sc_hd__inv_4
xiup5 upb5 0 0 vdd vdd up5 sky130_fd_sc_hd__inv_4
vdn5 dn5_src 0 pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 250n 0 250.2n {vdd} 297n {vdd} 297.2n 0 350n 0 350.2n {vdd} 397n {vdd} 397.2n 0 450n 0 450.2n {vdd} 497n {vdd} 497.2n 0 550n 0 550.2n {vdd} 597n {vdd} 597.2n 0 750n 0 750.2n {vdd} 797n {vdd} 797.2n 0 850n 0 850.2n {vdd} 897n {vdd} 897.2n 0 950n 0 950.2n {vdd} 997n {vdd} 997.2n 0 1150n 0 1150.2n {vdd} 1197n {vdd} 1197.2n 0)
xrdn5 dn5_src dn5_in sky130_fd_pr__res_generic_po w=2 l=2
xidnb5 dn5_in 0 0 vdd vdd dnb5 sky130_fd_sc_hd__inv_4
xidn5 dnb5 0 0 vdd vdd dn5 sky130_fd_sc_hd__inv_4
vup6 up6_src 0 pwl(0 0 150n 0 150.2n {vdd} 197n {vdd} 197.2n 0 1050n 0 1050.2n {vdd} 1097n {vdd} 1097.2n 0)
xrup6 up6_src up6_in sky130_fd_pr__res_generic_po w=2 l=2
xiupb6 up6_in 0 0 vdd vdd upb6 sky130_fd_sc_hd__inv_4
xiup6 upb6 0 0 vdd vdd up6 sky130_fd_sc_hd__inv_4
vdn6 dn6_src 0 pwl(0 0 50n 0 50.2n {vdd} 97n {vdd} 97.2n 0 250n 0 250.2n {vdd} 297n {vdd} 297.2n 0 350n 0 350.2n {vdd} 397n {vdd} 397.2n 0 450n 0 450.2n {vdd} 497n {vdd} 497.2n 0 550n 0 550.2n {vdd} 597n {vdd} 597.2n 0 650n 0 650.2n {vdd} 697n {vdd} 697.2n 0 750n 0 750.2n {vdd} 797n {vdd} 797.2n 0 850n 0 850.2n {vdd} 897n {vdd} 897.2n 0 950n 0 950.2n {vdd} 997n {vdd} 997.2n 0 1150n 0 1150.2n {vdd} 1197n {vdd} 1197.2n 0)
xrdn6 dn6_src dn6_in sky130_fd_pr__res_generic_po w=2 l=2
xidnb6 dn6_in 0 0 vdd vdd dnb6 sky130_fd_sc_hd__inv_4
xidn6 dnb6 0 0 vdd vdd dn6 sky130_fd_sc_hd__inv_4

* step the inputs through 100 ohm, 60 ns into each period
vinp vinp_src 0 pwl(0 0.9 60n 0.9 60.2n 1.15 160n 1.15 160.2n 0.65 260n 0.65 260.2n 0.93 360n 0.93 360.2n 0.9325 460n 0.9325 460.2n 0.805 560n 0.805 560.2n 1.055 660n 1.055 660.2n 0.745 760n 0.745 760.2n 0.9625 860n 0.9625 860.2n 0.65 960n 0.65 960.2n 1.15 1060n 1.15 1060.2n 0.87)
vinn vinn_src 0 pwl(0 0.9 60n 0.9 60.2n 0.65 160n 0.65 160.2n 1.15 260n 1.15 260.2n 0.87 360n 0.87 360.2n 0.8675 460n 0.8675 460.2n 0.995 560n 0.995 560.2n 0.745 660n 0.745 660.2n 1.055 760n 1.055 760.2n 0.8375 860n 0.8375 860.2n 1.15 960n 1.15 960.2n 0.65 1060n 0.65 1060.2n 0.93)
xrinp vinp_src vinp sky130_fd_pr__res_generic_po w=1 l=2
xrinn vinn_src vinn sky130_fd_pr__res_generic_po w=1 l=2

* load the core with 0.5 pF a side
xdut vinp vinn resp resn resp resn sp sn cmfb refp refn vcmi vcm
+ ph1 ph1b ph1e ph2 ph2b
+ up1 up2 up3 up4 up5 up6 upb1 upb2 upb3 upb4 upb5 upb6
+ dn1 dn2 dn3 dn4 dn5 dn6 dnb1 dnb2 dnb3 dnb4 dnb5 dnb6
+ vbn vcp vbp vdd 0 mdac_core
xclp resp 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1 m=1
xcln resn 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1 m=1

* Start the CMFB node at VBP and the residue at VCM, because only capacitors reach
* the CMFB node and the operating point would leave it at zero.
.param cmfb_start=0.6
.ic v(cmfb)={cmfb_start} v(resp)=0.9 v(resn)=0.9
.options reltol=1e-4

.control
set num_threads=1

* take VBP from a first operating point
op
let vbp_op = v(vbp)
alterparam cmfb_start = $&vbp_op
reset

save resp resn vinp vinn refp refn @m.xdut.xota.xm0.msky130_fd_pr__nfet_01v8[id]
tran 0.1n 1200n 0 0.2n

* check the bias at the start
meas tran itail find @m.xdut.xota.xm0.msky130_fd_pr__nfet_01v8[id] at=1n
let tail_start_ua = itail * 1e6
echo "tail_start_ua = $&tail_start_ua"

* judge each conversion at 96 ns
let xin = v(vinp) - v(vinn)
let vref = v(refp) - v(refn)
let vres = v(resp) - v(resn)
let worst = 0
meas tran xs1 find xin at=146n
meas tran vr1 find vref at=196n
meas tran res1 find vres at=196n
let err1 = 1000 * abs(res1 - (4 * xs1 - (3) * vr1))
echo "conversion 1: x $&xs1 V, k 3, error $&err1 mV"
let worst = max(worst, err1)
meas tran xs2 find xin at=246n
meas tran vr2 find vref at=296n
meas tran res2 find vres at=296n
let err2 = 1000 * abs(res2 - (4 * xs2 - (-3) * vr2))
echo "conversion 2: x $&xs2 V, k -3, error $&err2 mV"
let worst = max(worst, err2)
meas tran xs3 find xin at=346n
meas tran vr3 find vref at=396n
meas tran res3 find vres at=396n
let err3 = 1000 * abs(res3 - (4 * xs3 - (0) * vr3))
echo "conversion 3: x $&xs3 V, k 0, error $&err3 mV"
let worst = max(worst, err3)
meas tran xs4 find xin at=446n
meas tran vr4 find vref at=496n
meas tran res4 find vres at=496n
let err4 = 1000 * abs(res4 - (4 * xs4 - (1) * vr4))
echo "conversion 4: x $&xs4 V, k 1, error $&err4 mV"
let worst = max(worst, err4)
meas tran xs5 find xin at=546n
meas tran vr5 find vref at=596n
meas tran res5 find vres at=596n
let err5 = 1000 * abs(res5 - (4 * xs5 - (-2) * vr5))
echo "conversion 5: x $&xs5 V, k -2, error $&err5 mV"
let worst = max(worst, err5)
meas tran xs6 find xin at=646n
meas tran vr6 find vref at=696n
meas tran res6 find vres at=696n
let err6 = 1000 * abs(res6 - (4 * xs6 - (2) * vr6))
echo "conversion 6: x $&xs6 V, k 2, error $&err6 mV"
let worst = max(worst, err6)
meas tran xs7 find xin at=746n
meas tran vr7 find vref at=796n
meas tran res7 find vres at=796n
let err7 = 1000 * abs(res7 - (4 * xs7 - (-2) * vr7))
echo "conversion 7: x $&xs7 V, k -2, error $&err7 mV"
let worst = max(worst, err7)
meas tran xs8 find xin at=846n
meas tran vr8 find vref at=896n
meas tran res8 find vres at=896n
let err8 = 1000 * abs(res8 - (4 * xs8 - (1) * vr8))
echo "conversion 8: x $&xs8 V, k 1, error $&err8 mV"
let worst = max(worst, err8)
meas tran xs9 find xin at=946n
meas tran vr9 find vref at=996n
meas tran res9 find vres at=996n
let err9 = 1000 * abs(res9 - (4 * xs9 - (-3) * vr9))
echo "conversion 9: x $&xs9 V, k -3, error $&err9 mV"
let worst = max(worst, err9)
meas tran xs10 find xin at=1046n
meas tran vr10 find vref at=1096n
meas tran res10 find vres at=1096n
let err10 = 1000 * abs(res10 - (4 * xs10 - (3) * vr10))
echo "conversion 10: x $&xs10 V, k 3, error $&err10 mV"
let worst = max(worst, err10)
meas tran xs11 find xin at=1146n
meas tran vr11 find vref at=1196n
meas tran res11 find vres at=1196n
let err11 = 1000 * abs(res11 - (4 * xs11 - (0) * vr11))
echo "conversion 11: x $&xs11 V, k 0, error $&err11 mV"
let worst = max(worst, err11)
if (tail_start_ua lt 60) or (tail_start_ua gt 180)
  echo "OTA tail current outside 60 to 180 uA at the start, no residue figure"
else
  echo "residue_err_mv = $&worst"
end
.endc
.end
