* MDAC core step response and DAC steps at 10 MS/s
.include $ROOT/netlist/mdac_core.spice

* The bias generator is not drawn yet, so this bench takes its schematic.
.include $ROOT/build/netlist/bias.spice

* supplies, references through 20 ohm, VCM ladder and bias
.include $ROOT/benches/core_pins.inc

* Drive inverter with the fingers of a kit inv_4 and the junction areas of the kit's layout.
* Each device is one finger with m=4 and mult=4, so it keeps the finger's model and the spread
* of four fingers' mismatch but is evaluated once. A single 2.6 um device with nf=4 is not the
* same device, because the kit scales the corner shift of the threshold by the device's width,
* there the whole 2.6 um.
.subckt drive_inv in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 as=0.128375 pd=0.92 ps=1.37 m=4 mult=4
xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 as=0.1975 pd=1.27 ps=1.895 m=4 mult=4
.ends drive_inv

* drive the clocks through 50 ohm and two inverters
vph1 ph1_src 0 pulse({vdd} 0 47n 0.2n 0.2n 52.6n 100n)
vph1e ph1e_src 0 pulse({vdd} 0 46n 0.2n 0.2n 53.6n 100n)
vph2 ph2_src 0 pulse(0 {vdd} 50n 0.2n 0.2n 46.8n 100n)
xrph1 ph1_src ph1_in sky130_fd_pr__res_generic_po w=2 l=2
xiph1b ph1_in ph1b vdd 0 drive_inv
xiph1 ph1b ph1 vdd 0 drive_inv
xrph1e ph1e_src ph1e_in sky130_fd_pr__res_generic_po w=2 l=2
xiph1eb ph1e_in ph1eb vdd 0 drive_inv
xiph1e ph1eb ph1e vdd 0 drive_inv
xrph2 ph2_src ph2_in sky130_fd_pr__res_generic_po w=2 l=2
xiph2b ph2_in ph2b vdd 0 drive_inv
xiph2 ph2b ph2 vdd 0 drive_inv

* set the code k of each conversion in sampling, units 1 to k + 3 up in amplify
vcode code 0 pwl(0 0 120n 0 120.2n 3 220n 3 220.2n -3 320n -3 320.2n 0 420n 0 420.2n 1
+ 520n 1 520.2n -2 620n -2 620.2n 2 720n 2 720.2n -2 820n -2 820.2n 1 920n 1 920.2n -3
+ 1020n -3 1020.2n 3 1120n 3 1120.2n 0 1220n 0 1220.2n -3 1320n -3 1320.2n -2 1420n -2 1420.2n -2
+ 1520n -2 1520.2n -1 1620n -1 1620.2n -1 1720n -1 1720.2n 0 1820n 0 1820.2n 0 1920n 0 1920.2n 1
+ 2020n 1 2020.2n 1 2120n 1 2120.2n 2 2220n 2 2220.2n 2 2320n 2 2320.2n 3 2420n 3 2420.2n 0
+ 2520n 0 2520.2n 0 2620n 0 2620.2n 0)
rcode code 0 1k
vwindow window 0 pulse(0 1 50n 0.2n 0.2n 46.8n 100n)
rwindow window 0 1k
bup1 up1_src 0 v = {vdd}*v(window)*(v(code) > 1-3.5)
xrup1 up1_src up1_in sky130_fd_pr__res_generic_po w=2 l=2
xiupb1 up1_in upb1 vdd 0 drive_inv
xiup1 upb1 up1 vdd 0 drive_inv
bdn1 dn1_src 0 v = {vdd}*v(window)*(v(code) < 1-3.5)
xrdn1 dn1_src dn1_in sky130_fd_pr__res_generic_po w=2 l=2
xidnb1 dn1_in dnb1 vdd 0 drive_inv
xidn1 dnb1 dn1 vdd 0 drive_inv
bup2 up2_src 0 v = {vdd}*v(window)*(v(code) > 2-3.5)
xrup2 up2_src up2_in sky130_fd_pr__res_generic_po w=2 l=2
xiupb2 up2_in upb2 vdd 0 drive_inv
xiup2 upb2 up2 vdd 0 drive_inv
bdn2 dn2_src 0 v = {vdd}*v(window)*(v(code) < 2-3.5)
xrdn2 dn2_src dn2_in sky130_fd_pr__res_generic_po w=2 l=2
xidnb2 dn2_in dnb2 vdd 0 drive_inv
xidn2 dnb2 dn2 vdd 0 drive_inv
bup3 up3_src 0 v = {vdd}*v(window)*(v(code) > 3-3.5)
xrup3 up3_src up3_in sky130_fd_pr__res_generic_po w=2 l=2
xiupb3 up3_in upb3 vdd 0 drive_inv
xiup3 upb3 up3 vdd 0 drive_inv
bdn3 dn3_src 0 v = {vdd}*v(window)*(v(code) < 3-3.5)
xrdn3 dn3_src dn3_in sky130_fd_pr__res_generic_po w=2 l=2
xidnb3 dn3_in dnb3 vdd 0 drive_inv
xidn3 dnb3 dn3 vdd 0 drive_inv
bup4 up4_src 0 v = {vdd}*v(window)*(v(code) > 4-3.5)
xrup4 up4_src up4_in sky130_fd_pr__res_generic_po w=2 l=2
xiupb4 up4_in upb4 vdd 0 drive_inv
xiup4 upb4 up4 vdd 0 drive_inv
bdn4 dn4_src 0 v = {vdd}*v(window)*(v(code) < 4-3.5)
xrdn4 dn4_src dn4_in sky130_fd_pr__res_generic_po w=2 l=2
xidnb4 dn4_in dnb4 vdd 0 drive_inv
xidn4 dnb4 dn4 vdd 0 drive_inv
bup5 up5_src 0 v = {vdd}*v(window)*(v(code) > 5-3.5)
xrup5 up5_src up5_in sky130_fd_pr__res_generic_po w=2 l=2
xiupb5 up5_in upb5 vdd 0 drive_inv
xiup5 upb5 up5 vdd 0 drive_inv
bdn5 dn5_src 0 v = {vdd}*v(window)*(v(code) < 5-3.5)
xrdn5 dn5_src dn5_in sky130_fd_pr__res_generic_po w=2 l=2
xidnb5 dn5_in dnb5 vdd 0 drive_inv
xidn5 dnb5 dn5 vdd 0 drive_inv
bup6 up6_src 0 v = {vdd}*v(window)*(v(code) > 6-3.5)
xrup6 up6_src up6_in sky130_fd_pr__res_generic_po w=2 l=2
xiupb6 up6_in upb6 vdd 0 drive_inv
xiup6 upb6 up6 vdd 0 drive_inv
bdn6 dn6_src 0 v = {vdd}*v(window)*(v(code) < 6-3.5)
xrdn6 dn6_src dn6_in sky130_fd_pr__res_generic_po w=2 l=2
xidnb6 dn6_in dnb6 vdd 0 drive_inv
xidn6 dnb6 dn6 vdd 0 drive_inv

* step the inputs through 100 ohm, 60 ns into each period
vinp vinp_src 0 pwl(0 0.9 60n 0.9 60.2n 1.15 160n 1.15 160.2n 0.65 260n 0.65 260.2n 0.93
+ 360n 0.93 360.2n 0.9325 460n 0.9325 460.2n 0.805 560n 0.805 560.2n 1.055 660n 1.055 660.2n 0.745
+ 760n 0.745 760.2n 0.9625 860n 0.9625 860.2n 0.65 960n 0.65 960.2n 1.15 1060n 1.15 1060.2n 0.87
+ 1160n 0.87 1160.2n 0.74375 1260n 0.74375 1260.2n 0.74375 1360n 0.74375 1360.2n 0.80625
+ 1460n 0.80625 1460.2n 0.80625 1560n 0.80625 1560.2n 0.86875 1660n 0.86875 1660.2n 0.86875
+ 1760n 0.86875 1760.2n 0.93125 1860n 0.93125 1860.2n 0.93125 1960n 0.93125 1960.2n 0.99375
+ 2060n 0.99375 2060.2n 0.99375 2160n 0.99375 2160.2n 1.05625 2260n 1.05625 2260.2n 1.05625
+ 2360n 1.05625 2360.2n 0.9 2460n 0.9 2460.2n 0.95 2560n 0.95 2560.2n 0.85)
vinn vinn_src 0 pwl(0 0.9 60n 0.9 60.2n 0.65 160n 0.65 160.2n 1.15 260n 1.15 260.2n 0.87
+ 360n 0.87 360.2n 0.8675 460n 0.8675 460.2n 0.995 560n 0.995 560.2n 0.745 660n 0.745 660.2n 1.055
+ 760n 1.055 760.2n 0.8375 860n 0.8375 860.2n 1.15 960n 1.15 960.2n 0.65 1060n 0.65 1060.2n 0.93
+ 1160n 0.93 1160.2n 1.05625 1260n 1.05625 1260.2n 1.05625 1360n 1.05625 1360.2n 0.99375
+ 1460n 0.99375 1460.2n 0.99375 1560n 0.99375 1560.2n 0.93125 1660n 0.93125 1660.2n 0.93125
+ 1760n 0.93125 1760.2n 0.86875 1860n 0.86875 1860.2n 0.86875 1960n 0.86875 1960.2n 0.80625
+ 2060n 0.80625 2060.2n 0.80625 2160n 0.80625 2160.2n 0.74375 2260n 0.74375 2260.2n 0.74375
+ 2360n 0.74375 2360.2n 0.9 2460n 0.9 2460.2n 0.85 2560n 0.85 2560.2n 0.95)
xrinp vinp_src vinp sky130_fd_pr__res_generic_po w=1 l=2
xrinn vinn_src vinn sky130_fd_pr__res_generic_po w=1 l=2

* load the core with 0.5 pF a side
xdut vinp vinn resp resn resp resn sp sn cmfb refp refn vcmi vcm
+ ph1 ph1b ph1e ph2 ph2b
+ up1 up2 up3 up4 up5 up6 upb1 upb2 upb3 upb4 upb5 upb6
+ dn1 dn2 dn3 dn4 dn5 dn6 dnb1 dnb2 dnb3 dnb4 dnb5 dnb6
+ vbn vcp vbp vdd_core 0 mdac_core
xclp resp 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1 m=1
xcln resn 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1 m=1

* Start the CMFB node at VBP and the residue at VCM, because only capacitors reach
* the CMFB node and the operating point would leave it at zero.
.param cmfb_start=0.6
.ic v(cmfb)={cmfb_start} v(resp)=0.9 v(resn)=0.9
* KLU takes the same time points and gives the same figures as the sparse solver on this core
* as Magic extracts it, in less time. Looser tolerances or longer steps moved single residues
* by up to 0.03 mV, four times what a tighter reference run moves them.
.options reltol=1e-4 klu

.control
set num_threads=1

* take VBP from a first operating point
op
let vbp_op = v(vbp)
alterparam cmfb_start = $&vbp_op
reset

save resp resn vinp vinn refp refn vddcore#branch
tran 0.1n 2700n 0 1n

* check that the OTA is on from its supply current in the first sampling phase
meas tran icore avg vddcore#branch from=5n to=40n
let core_start_ua = -1e6 * icore
echo "core_start_ua = $&core_start_ua"

* one record per conversion, input at the fall of PH1E, residue at 96 ns
* Roles: 1 full scale, 2 and 3 the codes below and above a threshold, 4 zero input,
* 5 and 6 the gain points.
compose role values (0) (1) (1) (1) (1) (1) (1) (1) (1) (1) (1) (1) (2) (3) (2) (3) (2) (3) (2) (3) (2) (3) (2) (3) (4) (5) (6)
compose kcode values (0) (3) (-3) (0) (1) (-2) (2) (-2) (1) (-3) (3) (0) (-3) (-2) (-2) (-1) (-1) (0) (0) (1) (1) (2) (2) (3) (0) (0) (0)
let xin = v(vinp) - v(vinn)
let vref = v(refp) - v(refn)
let vres = v(resp) - v(resn)
if (core_start_ua lt 60) or (core_start_ua gt 300)
  echo "core supply current outside 60 to 300 uA at the start, no record"
else
  echo "# n role x_mv k res_mv vref_mv" > steps.txt
  let n = 0
  while n < 27
    let tsample = n*100e-9 + 46e-9
    let tresidue = n*100e-9 + 96e-9
    meas tran xs find xin at=$&tsample
    meas tran vr find vref at=$&tresidue
    meas tran rs find vres at=$&tresidue
    let rn = role[n]
    let kn = kcode[n]
    let x_mv = 1000*xs
    let res_mv = 1000*rs
    let vref_mv = 1000*vr
    echo "$&n $&rn $&x_mv $&kn $&res_mv $&vref_mv" >> steps.txt
    let n = n + 1
  end
end
.endc
.end
