v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock generator} -400 -300 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=PH1}
C {ipin.sym} -400 40 0 0 {name=p2 lab=PH1E}
C {ipin.sym} -400 80 0 0 {name=p3 lab=PH2}
C {ipin.sym} -400 120 0 0 {name=p4 lab=HOLD}
C {opin.sym} -400 160 0 0 {name=p5 lab=P1}
C {opin.sym} -400 200 0 0 {name=p6 lab=P1B}
C {opin.sym} -400 240 0 0 {name=p7 lab=P1E}
C {opin.sym} -400 280 0 0 {name=p8 lab=P1EB}
C {opin.sym} -400 320 0 0 {name=p9 lab=P2}
C {opin.sym} -400 360 0 0 {name=p10 lab=P2B}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 440 0 0 {name=p12 lab=VSS}
C {sky130_stdcells/inv_2.sym} 0 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 0 0 0 {name=l13 lab=HOLD}
C {lab_pin.sym} 40 0 0 0 {name=l14 lab=hold_n}
T {PH1 and not HOLD, once P2B is high} -60 90 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 0 200 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 160 0 0 {name=l15 lab=PH1}
C {lab_pin.sym} -60 200 0 0 {name=l16 lab=hold_n}
C {lab_pin.sym} -60 240 0 0 {name=l17 lab=P2B}
C {lab_pin.sym} 60 200 0 0 {name=l18 lab=p1_n}
C {sky130_stdcells/inv_2.sym} 200 200 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 200 0 0 {name=l19 lab=p1_n}
C {lab_pin.sym} 240 200 0 0 {name=l20 lab=p1_a}
C {sky130_stdcells/inv_8.sym} 400 200 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 200 0 0 {name=l21 lab=p1_a}
C {lab_pin.sym} 440 200 0 0 {name=l22 lab=p1_b}
T {three in parallel for 1 pF of TG and reset gates} 540 90 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_16.sym} 600 200 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 200 0 0 {name=l23 lab=p1_b}
C {lab_pin.sym} 640 200 0 0 {name=l24 lab=P1}
C {sky130_stdcells/inv_16.sym} 600 400 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 400 0 0 {name=l25 lab=p1_b}
C {lab_pin.sym} 640 400 0 0 {name=l26 lab=P1}
C {sky130_stdcells/inv_16.sym} 600 600 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 600 0 0 {name=l27 lab=p1_b}
C {lab_pin.sym} 640 600 0 0 {name=l28 lab=P1}
T {one stage late, so P2 waits for P1B} 340 690 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_8.sym} 400 800 0 0 {name=x8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 800 0 0 {name=l29 lab=p1_b}
C {lab_pin.sym} 440 800 0 0 {name=l30 lab=p1_c}
C {sky130_stdcells/inv_16.sym} 600 800 0 0 {name=x9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 800 0 0 {name=l31 lab=p1_c}
C {lab_pin.sym} 640 800 0 0 {name=l32 lab=P1B}
C {sky130_stdcells/inv_16.sym} 600 1000 0 0 {name=x10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 1000 0 0 {name=l33 lab=p1_c}
C {lab_pin.sym} 640 1000 0 0 {name=l34 lab=P1B}
C {sky130_stdcells/inv_16.sym} 600 1200 0 0 {name=x11 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 1200 0 0 {name=l35 lab=p1_c}
C {lab_pin.sym} 640 1200 0 0 {name=l36 lab=P1B}
T {same gating for the top-plate phase} -60 1290 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 0 1400 0 0 {name=x12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1360 0 0 {name=l37 lab=PH1E}
C {lab_pin.sym} -60 1400 0 0 {name=l38 lab=hold_n}
C {lab_pin.sym} -60 1440 0 0 {name=l39 lab=P2B}
C {lab_pin.sym} 60 1400 0 0 {name=l40 lab=p1e_n}
C {sky130_stdcells/inv_2.sym} 200 1400 0 0 {name=x13 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 1400 0 0 {name=l41 lab=p1e_n}
C {lab_pin.sym} 240 1400 0 0 {name=l42 lab=p1e_a}
C {sky130_stdcells/inv_6.sym} 400 1400 0 0 {name=x14 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 1400 0 0 {name=l43 lab=p1e_a}
C {lab_pin.sym} 440 1400 0 0 {name=l44 lab=p1e_b}
T {about 0.3 pF of top-plate gates} 540 1290 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_16.sym} 600 1400 0 0 {name=x15 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 1400 0 0 {name=l45 lab=p1e_b}
C {lab_pin.sym} 640 1400 0 0 {name=l46 lab=P1E}
T {six comparator clocks, about 0.1 pF} 540 1490 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_6.sym} 600 1600 0 0 {name=x16 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 1600 0 0 {name=l47 lab=P1E}
C {lab_pin.sym} 640 1600 0 0 {name=l48 lab=P1EB}
C {sky130_stdcells/nor2_1.sym} 0 1800 0 0 {name=x17 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1780 0 0 {name=l49 lab=PH2}
C {lab_pin.sym} -60 1820 0 0 {name=l50 lab=HOLD}
C {lab_pin.sym} 60 1800 0 0 {name=l51 lab=p2_req_n}
C {sky130_stdcells/inv_1.sym} 200 1800 0 0 {name=x18 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 1800 0 0 {name=l52 lab=p2_req_n}
C {lab_pin.sym} 240 1800 0 0 {name=l53 lab=p2_req}
T {PH2 or HOLD, once P1B and P1EB are high} -60 1890 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 0 2000 0 0 {name=x19 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1960 0 0 {name=l54 lab=p2_req}
C {lab_pin.sym} -60 2000 0 0 {name=l55 lab=P1B}
C {lab_pin.sym} -60 2040 0 0 {name=l56 lab=P1EB}
C {lab_pin.sym} 60 2000 0 0 {name=l57 lab=p2_n}
C {sky130_stdcells/inv_2.sym} 200 2000 0 0 {name=x20 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 2000 0 0 {name=l58 lab=p2_n}
C {lab_pin.sym} 240 2000 0 0 {name=l59 lab=p2_a}
C {sky130_stdcells/inv_8.sym} 400 2000 0 0 {name=x21 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 2000 0 0 {name=l60 lab=p2_a}
C {lab_pin.sym} 440 2000 0 0 {name=l61 lab=p2_b}
T {two in parallel for 0.5 pF of feedback TG, CMFB and DAC gates} 540 1890 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_16.sym} 600 2000 0 0 {name=x22 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 2000 0 0 {name=l62 lab=p2_b}
C {lab_pin.sym} 640 2000 0 0 {name=l63 lab=P2}
C {sky130_stdcells/inv_16.sym} 600 2200 0 0 {name=x23 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 2200 0 0 {name=l64 lab=p2_b}
C {lab_pin.sym} 640 2200 0 0 {name=l65 lab=P2}
T {one stage late, so P1 waits for P2B} 340 2290 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_8.sym} 400 2400 0 0 {name=x24 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 2400 0 0 {name=l66 lab=p2_b}
C {lab_pin.sym} 440 2400 0 0 {name=l67 lab=p2_c}
C {sky130_stdcells/inv_16.sym} 600 2400 0 0 {name=x25 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 2400 0 0 {name=l68 lab=p2_c}
C {lab_pin.sym} 640 2400 0 0 {name=l69 lab=P2B}
C {sky130_stdcells/inv_16.sym} 600 2600 0 0 {name=x26 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 2600 0 0 {name=l70 lab=p2_c}
C {lab_pin.sym} 640 2600 0 0 {name=l71 lab=P2B}
T {wire loads} 1000 120 0 0 0.2 0.2 {}
C {capa.sym} 1000 200 0 0 {name=Cw1 m=1 value=30f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1000 170 0 0 {name=l72 lab=P1}
C {lab_pin.sym} 1000 230 0 0 {name=l73 lab=VSS}
C {capa.sym} 1080 200 0 0 {name=Cw2 m=1 value=30f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1080 170 0 0 {name=l74 lab=P1B}
C {lab_pin.sym} 1080 230 0 0 {name=l75 lab=VSS}
C {capa.sym} 1160 200 0 0 {name=Cw3 m=1 value=30f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1160 170 0 0 {name=l76 lab=P2}
C {lab_pin.sym} 1160 230 0 0 {name=l77 lab=VSS}
C {capa.sym} 1240 200 0 0 {name=Cw4 m=1 value=30f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1240 170 0 0 {name=l78 lab=P2B}
C {lab_pin.sym} 1240 230 0 0 {name=l79 lab=VSS}
C {capa.sym} 1320 200 0 0 {name=Cw5 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1320 170 0 0 {name=l80 lab=P1E}
C {lab_pin.sym} 1320 230 0 0 {name=l81 lab=VSS}
C {capa.sym} 1400 200 0 0 {name=Cw6 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1400 170 0 0 {name=l82 lab=P1EB}
C {lab_pin.sym} 1400 230 0 0 {name=l83 lab=VSS}
