* Stage pins and loads

* supply, trim code 01, low pin
vdd vdd 0 {vdd}
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 0
vlow low 0 0

* The code loads run from their own supply, so their current stays out of the stage's power.
vload vload 0 {vdd}

* references through 20 ohm
vrefp refp_src 0 1.15
vrefn refn_src 0 0.65
xrrefp refp_src refp sky130_fd_pr__res_generic_po w=5 l=2
xrrefn refn_src refn sky130_fd_pr__res_generic_po w=5 l=2

* clocks through 50 ohm, 0.2 ns edges
vph1 ph1_src 0 pulse({vdd} 0 47n 0.2n 0.2n 52.6n 100n)
vph1e ph1e_src 0 pulse({vdd} 0 46n 0.2n 0.2n 53.6n 100n)
vph2 ph2_src 0 pulse(0 {vdd} 50n 0.2n 0.2n 46.8n 100n)
xrph1 ph1_src ph1 sky130_fd_pr__res_generic_po w=2 l=2
xrph1e ph1e_src ph1e sky130_fd_pr__res_generic_po w=2 l=2
xrph2 ph2_src ph2 sky130_fd_pr__res_generic_po w=2 l=2

* next stage, 0.5 pF per side
xcresp 0 resp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcresn 0 resn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* test pins, 10 pF per side
xctestp 0 testp sky130_fd_pr__cap_mim_m3_1 w=31.3 l=31.3 m=5
xctestn 0 testn sky130_fd_pr__cap_mim_m3_1 w=31.3 l=31.3 m=5

* code inputs of the next stage
xld0 d0 0 0 vload vload d0_load sky130_fd_sc_hd__inv_1
xld1 d1 0 0 vload vload d1_load sky130_fd_sc_hd__inv_1
xld2 d2 0 0 vload vload d2_load sky130_fd_sc_hd__inv_1
