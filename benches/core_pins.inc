* Core bench supplies, references and bias

* feed the supply and static pins
vdd vdd 0 {vdd}
vhigh high_src 0 {vdd}
xrhigh high_src high sky130_fd_pr__res_generic_po w=1 l=20
vlow low_src 0 0
xrlow low_src low sky130_fd_pr__res_generic_po w=1 l=20

* feed the core from its own supply
vddcore vdd_core 0 {vdd}

* drive the references through 20 ohm
vrefp refp_src 0 dc 1.15 ac 0
vrefn refn_src 0 dc 0.65 ac 0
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
