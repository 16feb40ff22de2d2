v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dual-pair StrongARM comparator} -400 -560 0 0 0.5 0.5 {}
C {ipin.sym} -560 -440 0 0 {name=p1 lab=INP}
C {ipin.sym} -560 -400 0 0 {name=p2 lab=INN}
C {ipin.sym} -560 -360 0 0 {name=p3 lab=REFP}
C {ipin.sym} -560 -320 0 0 {name=p4 lab=REFN}
C {ipin.sym} -560 -280 0 0 {name=p5 lab=CLK}
C {opin.sym} -560 -240 0 0 {name=p6 lab=OUT}
C {iopin.sym} -560 -200 0 0 {name=p7 lab=VDD}
C {iopin.sym} -560 -160 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 380 0 0 {name=M0 L=0.15 W=4 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 350 0 1 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 380 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 320 410 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 380 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {tail switch, minimum L and wide so TAIL falls within the clock edge} 340 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 240 0 0 {name=M1 L=1 W=4 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l5 sig_type=std_logic lab=P}
C {lab_pin.sym} -20 240 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 270 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 240 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 240 0 0 {name=M3 L=1 W=4 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l9 sig_type=std_logic lab=P}
C {lab_pin.sym} 180 240 0 0 {name=l10 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 220 270 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 240 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 240 0 0 {name=M2 L=1 W=4 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l13 sig_type=std_logic lab=Q}
C {lab_pin.sym} 380 240 0 0 {name=l14 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 270 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 240 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 240 0 0 {name=M4 L=1 W=4 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 210 0 1 {name=l17 sig_type=std_logic lab=Q}
C {lab_pin.sym} 580 240 0 0 {name=l18 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 620 270 0 1 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 240 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {input and reference pairs, low Vt to work from 0.65 V at ss_cold and 1.7 V} 0 300 0 0 0.25 0.25 {}
T {4 x 1 um for about 2.7 mV of Vt sigma per device. The kickback error grows with the pair area} 0 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 80 0 0 {name=M5 L=0.5 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 50 0 1 {name=l21 sig_type=std_logic lab=XA}
C {lab_pin.sym} 80 80 0 0 {name=l22 sig_type=std_logic lab=XB}
C {lab_pin.sym} 120 110 0 1 {name=l23 sig_type=std_logic lab=P}
C {lab_pin.sym} 120 80 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 80 0 0 {name=M6 L=0.5 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 50 0 1 {name=l25 sig_type=std_logic lab=XB}
C {lab_pin.sym} 480 80 0 0 {name=l26 sig_type=std_logic lab=XA}
C {lab_pin.sym} 520 110 0 1 {name=l27 sig_type=std_logic lab=Q}
C {lab_pin.sym} 520 80 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -80 0 0 {name=M7 L=0.5 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -50 0 1 {name=l29 sig_type=std_logic lab=XA}
C {lab_pin.sym} 80 -80 0 0 {name=l30 sig_type=std_logic lab=XB}
C {lab_pin.sym} 120 -110 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -80 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -80 0 0 {name=M8 L=0.5 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -50 0 1 {name=l33 sig_type=std_logic lab=XB}
C {lab_pin.sym} 480 -80 0 0 {name=l34 sig_type=std_logic lab=XA}
C {lab_pin.sym} 520 -110 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -80 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {latch, 2 x 0.5 um, since a smaller latch set most of the offset at the outer thresholds} 600 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -280 0 0 {name=M9 L=0.15 W=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -250 0 1 {name=l37 sig_type=std_logic lab=XA}
C {lab_pin.sym} -120 -280 0 0 {name=l38 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -80 -310 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 -280 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -280 0 0 {name=M10 L=0.15 W=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -250 0 1 {name=l41 sig_type=std_logic lab=XB}
C {lab_pin.sym} 80 -280 0 0 {name=l42 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 120 -310 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -280 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -280 0 0 {name=M11 L=0.15 W=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -250 0 1 {name=l45 sig_type=std_logic lab=P}
C {lab_pin.sym} 280 -280 0 0 {name=l46 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 320 -310 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -280 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -280 0 0 {name=M12 L=0.15 W=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -250 0 1 {name=l49 sig_type=std_logic lab=Q}
C {lab_pin.sym} 480 -280 0 0 {name=l50 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 520 -310 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -280 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {reset switches, near minimum with 46 ns to restore} -100 -360 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_1.sym} 860 -220 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 820 -220 0 0 {name=l53 sig_type=std_logic lab=XA}
C {lab_pin.sym} 900 -220 0 1 {name=l54 sig_type=std_logic lab=SETB}
C {sky130_stdcells/buf_1.sym} 860 20 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 820 20 0 0 {name=l55 sig_type=std_logic lab=XB}
C {lab_pin.sym} 900 20 0 1 {name=l56 sig_type=std_logic lab=RESETB}
C {sky130_stdcells/nand2_1.sym} 1100 -200 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1040 -220 0 0 {name=l57 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 1040 -180 0 0 {name=l58 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1160 -200 0 1 {name=l59 sig_type=std_logic lab=OUT}
C {sky130_stdcells/nand2_1.sym} 1100 0 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1040 -20 0 0 {name=l60 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 1040 20 0 0 {name=l61 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1160 0 0 1 {name=l62 sig_type=std_logic lab=QB}
T {Buffers give XA and XB equal loads. Without them the latch state changes the Miller load} 800 -340 0 0 0.25 0.25 {}
T {of one NAND input, which gave more than 20 mV of hysteresis.} 800 -320 0 0 0.25 0.25 {}
T {wire loads} 900 140 0 0 0.25 0.25 {}
C {capa.sym} 900 240 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} 900 210 0 0 {name=l63 sig_type=std_logic lab=XA}
C {lab_pin.sym} 900 270 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {capa.sym} 980 240 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 980 210 0 0 {name=l65 sig_type=std_logic lab=XB}
C {lab_pin.sym} 980 270 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {capa.sym} 1060 240 0 0 {name=Cw3 value=2f m=1}
C {lab_pin.sym} 1060 210 0 0 {name=l67 sig_type=std_logic lab=P}
C {lab_pin.sym} 1060 270 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {capa.sym} 1140 240 0 0 {name=Cw4 value=2f m=1}
C {lab_pin.sym} 1140 210 0 0 {name=l69 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1140 270 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {capa.sym} 1220 240 0 0 {name=Cw5 value=2f m=1}
C {lab_pin.sym} 1220 210 0 0 {name=l71 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1220 270 0 0 {name=l72 sig_type=std_logic lab=VSS}
