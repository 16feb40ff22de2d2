v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor CMFB} -1180 -440 0 0 0.5 0.5 {}
T {sense capacitors, about 78 fF each, 0.47 of the controlled load gate (164 fF),} -20 -200 0 0 0.2 0.2 {}
T {so the outputs see under 0.1 pF in amplify} -20 -180 0 0 0.2 0.2 {}
T {refresh capacitors, as large as C1} -1000 -120 0 0 0.2 0.2 {}
T {so an error halves every cycle} -1000 -100 0 0 0.2 0.2 {}
T {Switches: small low-Vt gates, because the nodes sit at mid-rail and injection only moves the common mode.} -1180 -400 0 0 0.25 0.25 {}
T {PH1 puts C3 and C4 across C1 and C2 in amplify. PH2 charges them to VCM - VBP.} -1180 -370 0 0 0.25 0.25 {}
T {Operating point at tt, 1.8 V, 27 C, from the closing operating point of benches/ota.sp on the schematic,} -600 260 0 0 0.25 0.25 {}
T {run of 2026-12-23 by scripts/leaf_op.tcl. The outputs sit at 0.918 and 0.870 V (common mode 0.894 V,} -600 290 0 0 0.25 0.25 {}
T {VCM 0.900 V), CMFB at 0.644 V and VBP at 0.643 V. No branch carries DC current, because every path} -600 320 0 0 0.25 0.25 {}
T {runs through a switch into a capacitor.} -600 350 0 0 0.25 0.25 {}
C {ipin.sym} -1180 -300 0 0 {name=p9 lab=OUTP}
C {ipin.sym} 1180 -300 0 1 {name=p20 lab=OUTN}
C {ipin.sym} -1180 -280 0 0 {name=p10 lab=VCM}
C {ipin.sym} -1180 80 0 0 {name=p11 lab=VBP}
C {opin.sym} 80 180 0 0 {name=p23 lab=CMFB}
C {ipin.sym} -1180 220 0 0 {name=p24 lab=PH1}
C {ipin.sym} -1180 260 0 0 {name=p25 lab=PH1B}
C {ipin.sym} -1180 300 0 0 {name=p26 lab=PH2}
C {ipin.sym} -1180 340 0 0 {name=p27 lab=PH2B}
C {iopin.sym} -1180 380 0 1 {name=p28 lab=VDD}
C {iopin.sym} -1180 420 0 1 {name=p29 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -140 -100 0 0 {name=C1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
N -140 -130 -140 -300 {}
N -140 -70 -140 120 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -670 -220 0 0 {name=M1 L=0.15 W=0.5 nf=1 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -370 -220 2 0 {name=M2 L=0.35 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
N -650 -250 -390 -250 {}
N -650 -190 -390 -190 {}
C {lab_pin.sym} -690 -220 0 0 {name=l1 sig_type=std_logic lab=PH1}
C {lab_pin.sym} -350 -220 0 1 {name=l2 sig_type=std_logic lab=PH1B}
N -520 -300 -520 -250 {}
N -520 -300 -140 -300 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -520 -100 0 0 {name=C3 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
N -520 -190 -520 -130 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -670 20 2 1 {name=M3 L=0.15 W=0.5 nf=1 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -370 20 0 1 {name=M4 L=0.35 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
N -650 50 -390 50 {}
N -650 -10 -390 -10 {}
C {lab_pin.sym} -690 20 0 0 {name=l3 sig_type=std_logic lab=PH1}
C {lab_pin.sym} -350 20 0 1 {name=l4 sig_type=std_logic lab=PH1B}
N -520 -70 -520 -10 {}
N -520 50 -520 120 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1150 -220 0 0 {name=M9 L=0.15 W=0.5 nf=1 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -850 -220 2 0 {name=M10 L=0.35 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
N -1130 -250 -870 -250 {}
N -1130 -190 -870 -190 {}
C {lab_pin.sym} -1170 -220 0 0 {name=l5 sig_type=std_logic lab=PH2}
C {lab_pin.sym} -830 -220 0 1 {name=l6 sig_type=std_logic lab=PH2B}
N -1000 -190 -1000 -160 {}
N -1000 -160 -520 -160 {}
N -1000 -250 -1000 -280 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1150 20 2 1 {name=M11 L=0.15 W=0.5 nf=1 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -850 20 0 1 {name=M12 L=0.35 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
N -1130 50 -870 50 {}
N -1130 -10 -870 -10 {}
C {lab_pin.sym} -1170 20 0 0 {name=l7 sig_type=std_logic lab=PH2}
C {lab_pin.sym} -830 20 0 1 {name=l8 sig_type=std_logic lab=PH2B}
N -1000 -10 -1000 -40 {}
N -1000 -40 -520 -40 {}
N -1000 50 -1000 80 {}
N -520 -300 -1180 -300 {}
N -1000 -280 -1180 -280 {}
N -1000 80 -1180 80 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 -100 0 0 {name=C2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
N 140 -130 140 -300 {}
N 140 -70 140 120 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 670 -220 0 1 {name=M5 L=0.15 W=0.5 nf=1 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 370 -220 2 1 {name=M6 L=0.35 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
N 650 -250 390 -250 {}
N 650 -190 390 -190 {}
C {lab_pin.sym} 690 -220 0 1 {name=l12 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 350 -220 0 0 {name=l13 sig_type=std_logic lab=PH1B}
N 520 -300 520 -250 {}
N 520 -300 140 -300 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -100 0 0 {name=C4 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
N 520 -190 520 -130 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 670 20 2 0 {name=M7 L=0.15 W=0.5 nf=1 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 370 20 0 0 {name=M8 L=0.35 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
N 650 50 390 50 {}
N 650 -10 390 -10 {}
C {lab_pin.sym} 690 20 0 1 {name=l14 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 350 20 0 0 {name=l15 sig_type=std_logic lab=PH1B}
N 520 -70 520 -10 {}
N 520 50 520 120 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1150 -220 0 1 {name=M13 L=0.15 W=0.5 nf=1 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 850 -220 2 1 {name=M14 L=0.35 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
N 1130 -250 870 -250 {}
N 1130 -190 870 -190 {}
C {lab_pin.sym} 1170 -220 0 1 {name=l16 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 830 -220 0 0 {name=l17 sig_type=std_logic lab=PH2B}
N 1000 -190 1000 -160 {}
N 1000 -160 520 -160 {}
N 1000 -250 1000 -280 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1150 20 2 0 {name=M15 L=0.15 W=0.5 nf=1 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 850 20 0 0 {name=M16 L=0.35 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
N 1130 50 870 50 {}
N 1130 -10 870 -10 {}
C {lab_pin.sym} 1170 20 0 1 {name=l18 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 830 20 0 0 {name=l19 sig_type=std_logic lab=PH2B}
N 1000 -10 1000 -40 {}
N 1000 -40 520 -40 {}
N 1000 50 1000 80 {}
N 520 -300 1180 -300 {}
N 1000 -280 1180 -280 {}
C {lab_pin.sym} 1180 -280 0 1 {name=l21 sig_type=std_logic lab=VCM}
N 1000 80 1180 80 {}
C {lab_pin.sym} 1180 80 0 1 {name=l22 sig_type=std_logic lab=VBP}
N -520 120 520 120 {}
N 0 120 0 180 {}
N 0 180 80 180 {}
