v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dual-pair StrongARM comparator} -800 -560 0 0 0.5 0.5 {}
T {tail switch, minimum L and wide so TAIL falls within the clock edge} 40 240 0 0 0.2 0.2 {}
T {input and reference pairs, low Vt to work from 0.65 V at ss_cold and 1.7 V} -960 90 0 0 0.2 0.2 {}
T {4 x 1 um for about 2.7 mV of Vt sigma per device. The kickback error grows with the pair area} -960 110 0 0 0.2 0.2 {}
T {latch, 2 x 0.5 um, since a smaller latch set most of the offset at the outer thresholds} 240 -360 0 0 0.2 0.2 {}
T {reset switches, near minimum with 46 ns to restore} -760 -360 0 0 0.2 0.2 {}
T {Buffers give XA and XB equal loads. Without them the latch state changes the Miller load} 180 340 0 0 0.2 0.2 {}
T {of one NAND input, which gave more than 20 mV of hysteresis.} 180 360 0 0 0.2 0.2 {}
T {wire loads 2 fF} 560 150 0 0 0.2 0.2 {}
T {Operating point at tt, 1.8 V, 27 C, from benches/thresholds.sp on the schematic (comparator 3 of the sub-ADC), run of 2026-12-22 by scripts/leaf_op.tcl.} -800 660 0 0 0.25 0.25 {}
T {In reset (CLK low) XA, XB, P and Q sit at VDD and TAIL at 0.64 V, and no branch carries current. The inputs and references sit near VCM (0.9 V).} -800 690 0 0 0.25 0.25 {}
T {In evaluation the tail current peaks at 667 uA, and a decision at 20 mV overdrive takes 0.67 ns from the clock edge.} -800 720 0 0 0.25 0.25 {}
T {The comparator draws 1.50 uA on average at 10 MS/s, which is 150 fC a conversion (one sixth of the sub-ADC supply current).} -800 750 0 0 0.25 0.25 {}
C {ipin.sym} -100 40 0 1 {name=p1 lab=INP}
C {ipin.sym} 100 40 0 0 {name=p2 lab=INN}
C {ipin.sym} 540 40 0 1 {name=p4 lab=REFP}
C {ipin.sym} -540 40 0 0 {name=p3 lab=REFN}
C {ipin.sym} -100 200 0 0 {name=p5 lab=CLK}
C {opin.sym} 160 440 0 0 {name=p14 lab=OUT}
C {iopin.sym} -680 -420 0 1 {name=p12 lab=VDD}
C {iopin.sym} -680 300 0 1 {name=p13 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -180 -300 0 1 {name=M7 L=0.5 W=2 nf=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 180 -300 0 0 {name=M8 L=0.5 W=2 nf=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} -180 -140 0 1 {name=M5 L=0.5 W=2 nf=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 180 -140 0 0 {name=M6 L=0.5 W=2 nf=1 model=nfet_01v8 spiceprefix=X body=VSS}
N -200 -270 -200 -170 {}
N 200 -270 200 -170 {}
N -160 -300 -160 -140 {}
N 160 -300 160 -140 {}
N -160 -240 200 -240 {}
N 160 -200 -200 -200 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -180 40 0 1 {name=M1 L=1 W=4 nf=1 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -460 40 0 0 {name=M3 L=1 W=4 nf=1 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 180 40 0 0 {name=M2 L=1 W=4 nf=1 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 460 40 0 1 {name=M4 L=1 W=4 nf=1 model=nfet_01v8_lvt spiceprefix=X body=VSS}
N -200 -110 -200 10 {}
N 200 -110 200 10 {}
N -440 -110 -440 10 {}
N 440 -110 440 10 {}
N -440 -40 -200 -40 {}
N 440 -40 200 -40 {}
N -160 40 -100 40 {}
N 160 40 100 40 {}
N -480 40 -540 40 {}
N 480 40 540 40 {}
N -440 70 -440 120 {}
N -440 120 440 120 {}
N 440 120 440 70 {}
N -200 70 -200 120 {}
N 200 70 200 120 {}
N 0 120 0 170 {}
C {sky130_fd_pr/nfet3_01v8.sym} -20 200 0 0 {name=M0 L=0.15 W=4 nf=2 model=nfet_01v8 spiceprefix=X body=VSS}
N -40 200 -100 200 {}
C {sky130_fd_pr/pfet3_01v8.sym} -460 -300 0 0 {name=M9 L=0.15 W=0.5 nf=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {lab_pin.sym} -480 -300 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/pfet3_01v8.sym} -460 -160 0 0 {name=M11 L=0.15 W=0.5 nf=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {lab_pin.sym} -480 -160 0 0 {name=l7 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -440 -190 0 1 {name=l8 sig_type=std_logic lab=VDD}
N -440 -270 -440 -250 {}
N -440 -250 -200 -250 {}
N -440 -130 -440 -110 {}
C {sky130_fd_pr/pfet3_01v8.sym} 460 -300 0 1 {name=M10 L=0.15 W=0.5 nf=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {lab_pin.sym} 480 -300 0 1 {name=l9 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/pfet3_01v8.sym} 460 -160 0 1 {name=M12 L=0.15 W=0.5 nf=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {lab_pin.sym} 480 -160 0 1 {name=l10 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 440 -190 0 0 {name=l11 sig_type=std_logic lab=VDD}
N 440 -270 440 -250 {}
N 440 -250 200 -250 {}
N 440 -130 440 -110 {}
N -680 -420 440 -420 {}
N -440 -420 -440 -330 {}
N -200 -420 -200 -330 {}
N 200 -420 200 -330 {}
N 440 -420 440 -330 {}
N -680 300 440 300 {}
N 0 230 0 300 {}
C {sky130_stdcells/buf_1.sym} -720 -250 0 1 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/buf_1.sym} 720 -250 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N -680 -250 -440 -250 {}
N 680 -250 440 -250 {}
C {sky130_stdcells/nand2_1.sym} -100 440 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nand2_1.sym} -100 560 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N -760 -250 -800 -250 {}
N -800 -250 -800 420 {}
N -800 420 -160 420 {}
N 760 -250 800 -250 {}
N 800 -250 800 500 {}
N 800 500 -240 500 {}
N -240 500 -240 540 {}
N -240 540 -160 540 {}
N -40 440 160 440 {}
N 40 440 40 610 {}
N 40 610 -200 610 {}
N -200 610 -200 580 {}
N -200 580 -160 580 {}
N -40 560 0 560 {}
N 0 560 0 480 {}
N 0 480 -200 480 {}
N -200 480 -200 460 {}
N -200 460 -160 460 {}
C {capa.sym} -300 -220 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} -300 -190 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {capa.sym} 300 -220 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 300 -190 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {capa.sym} -300 -10 0 0 {name=Cw3 value=2f m=1}
C {lab_pin.sym} -300 20 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {capa.sym} 300 -10 0 0 {name=Cw4 value=2f m=1}
C {lab_pin.sym} 300 20 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {capa.sym} 100 150 0 0 {name=Cw5 value=2f m=1}
C {lab_pin.sym} 100 180 0 0 {name=l19 sig_type=std_logic lab=VSS}
