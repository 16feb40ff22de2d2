* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1 
.temp 27
.param vdd=1.8
.include /work/wt_cmfb_vcmi/build/signoff/x_a4_stability_tt/spec/stability/tt/cells.spice
vdd vdd 0 {vdd}
vh high 0 {vdd}
vl low 0 0
xbias high low high vcmi vbn vcp vbp vdd 0 bias
xota vcmi vcmi outp outn cmfb vbn vcp vbp vdd 0 ota
vop outp 0 0.9
von outn 0 0.9
ecm cmfb 0 vbp 0 1
.control
op
let dI = i(vop)
print v(vbp) v(vcmi) v(vcp) v(vbn) v(xota.yn) v(xbias.py) i(vop) i(von)
print @m.xota.xm7.msky130_fd_pr__pfet_01v8[id] @m.xota.xm13.msky130_fd_pr__pfet_01v8[id] @m.xota.xm13.msky130_fd_pr__pfet_01v8[gm] @m.xota.xm13.msky130_fd_pr__pfet_01v8[cgg]
print @m.xbias.xm25.msky130_fd_pr__pfet_01v8[id] @m.xbias.xm36.msky130_fd_pr__pfet_01v8[id] @m.xbias.xm24.msky130_fd_pr__nfet_01v8[id] @m.xota.xm0.msky130_fd_pr__nfet_01v8[id]
print @m.xota.xm0.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xm24.msky130_fd_pr__nfet_01v8[vds] @m.xota.xm7.msky130_fd_pr__pfet_01v8[vds] @m.xbias.xm25.msky130_fd_pr__pfet_01v8[vds]
print @m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbias.xm35.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xbias.xm26.msky130_fd_pr__pfet_01v8_lvt[vds]
.endc
.end
