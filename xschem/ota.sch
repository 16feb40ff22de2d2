v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Telescopic OTA} -560 -520 0 0 0.5 0.5 {}
T {M7: load on VBP: regular Vt and L=2 for ro, W for 0.2 V Vdsat} -1060 -350 0 0 0.2 0.2 {}
T {M13: CMFB part of the load: L=1 for a small gate, so the sense capacitors are 0.47 of it} -1060 -320 0 0 0.2 0.2 {}
T {M10: booster load, a quarter of the VBP load replica M25, 1.0 uA at tt} -1060 -290 0 0 0.2 0.2 {}
T {M5: PMOS cascode: low Vt keeps VCP above the bias sink at ss} -1060 -230 0 0 0.2 0.2 {}
T {M3: boosted NMOS cascode: small gate for a fast booster} -1060 -90 0 0 0.2 0.2 {}
T {M9: booster: wide so that X1 sits at its Vgs near 0.4 V} -1060 0 0 0 0.2 0.2 {}
T {M1: input pair: low Vt keeps VCMI low, W/L for 1 mS at 60 uA with a small gate} -1060 120 0 0 0.2 0.2 {}
T {M0: tail: 24 times the bias diode, 116 uA at TRIM=01 and tt, wide for a short Vdsat} 30 290 0 0 0.2 0.2 {}
T {M8 matches M7, M14 matches M13, M6 matches M5} 520 -340 0 0 0.2 0.2 {}
T {M12 and M11 match M10 and M9} 520 -300 0 0 0.2 0.2 {}
T {M4 matches M3} 520 -80 0 0 0.2 0.2 {}
T {M2 matches M1} 520 120 0 0 0.2 0.2 {}
T {The NMOS cascodes are gain-boosted because plain sizing gave 72 dB of secant gain against 74 dB.} -560 380 0 0 0.3 0.3 {}
T {0.15 V} 10 150 0 0 0.2 0.2 {}
T {115 uA} 10 200 0 0 0.2 0.2 {}
T {0.43 V} -350 0 0 0 0.2 0.2 {}
T {0.43 V} 270 0 0 0 0.2 0.2 {}
T {1.10 V} -370 -80 0 0 0.2 0.2 {}
T {1.10 V} 290 -80 0 0 0.2 0.2 {}
T {1.48 V} -270 -270 0 0 0.2 0.2 {}
T {26.0 uA} -260 -390 0 0 0.2 0.2 {}
T {31.7 uA} -380 -390 0 0 0.2 0.2 {}
T {57.7 uA} -270 -170 0 0 0.2 0.2 {}
T {1.48 V} 210 -270 0 0 0.2 0.2 {}
T {26.0 uA} 210 -390 0 0 0.2 0.2 {}
T {31.7 uA} 330 -390 0 0 0.2 0.2 {}
T {57.7 uA} 210 -170 0 0 0.2 0.2 {}
T {0.87 V} -190 -145 0 0 0.2 0.2 {}
T {0.92 V} 120 -145 0 0 0.2 0.2 {}
T {Operating point at tt, 1.8 V, 27 C, from the closing operating point of benches/ota.sp on the schematic,} -560 440 0 0 0.25 0.25 {}
T {run of 2026-12-23 by scripts/leaf_op.tcl (core held in amplify at the levels of its own transient).} -560 470 0 0 0.25 0.25 {}
T {The tail carries 115 uA, 57.7 uA a side (26.0 uA in M7, 31.7 uA in M13), and each booster 1.0 uA. The input gm is 1.11 mS.} -560 500 0 0 0.25 0.25 {}
T {The inputs sit at 0.737 V with VBN at 0.671 V, VCP at 0.782 V, VBP at 0.643 V and CMFB at 0.644 V.} -560 530 0 0 0.25 0.25 {}
T {The Vdsat of M0 is 0.10 V, of M7 0.15 V and of M13 0.17 V, and M13 has 0.33 mS of gm and 164 fF of gate.} -560 560 0 0 0.25 0.25 {}
T {Node voltages and branch currents are written beside their wires.} -560 590 0 0 0.25 0.25 {}
C {ipin.sym} -300 100 0 0 {name=p5 lab=INP}
C {ipin.sym} 300 100 0 1 {name=p6 lab=INN}
C {opin.sym} 100 -120 0 1 {name=p4 lab=OUTP}
C {opin.sym} -100 -120 0 0 {name=p3 lab=OUTN}
C {ipin.sym} -40 -280 0 0 {name=p1 lab=CMFB}
C {ipin.sym} -100 240 0 0 {name=p7 lab=VBN}
C {ipin.sym} -40 -160 0 0 {name=p2 lab=VCP}
C {ipin.sym} -480 -260 0 0 {name=p8 lab=VBP}
C {iopin.sym} -560 -400 0 1 {name=p10 lab=VDD}
C {iopin.sym} -560 320 0 1 {name=p11 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -180 -320 0 1 {name=M7 L=2 W=64 nf=16 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 180 -320 0 0 {name=M8 L=2 W=64 nf=16 model=pfet_01v8 spiceprefix=X body=VDD}
N -160 -320 0 -320 {}
N 0 -320 160 -320 {}
C {lab_pin.sym} 0 -320 0 0 {name=l20 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet3_01v8.sym} -300 -320 0 1 {name=M13 L=1 W=32 nf=8 model=pfet_01v8 spiceprefix=X body=VDD}
C {lab_pin.sym} -320 -350 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 -290 0 0 {name=l22 sig_type=std_logic lab=YN}
C {lab_pin.sym} -280 -320 0 1 {name=l23 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} -200 -290 0 0 {name=l24 sig_type=std_logic lab=YN}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -320 0 0 {name=M14 L=1 W=32 nf=8 model=pfet_01v8 spiceprefix=X body=VDD}
C {lab_pin.sym} 320 -350 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -290 0 1 {name=l26 sig_type=std_logic lab=YP}
C {lab_pin.sym} 280 -320 0 0 {name=l27 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 200 -290 0 1 {name=l28 sig_type=std_logic lab=YP}
N 0 -280 -40 -280 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -180 -200 0 1 {name=M5 L=1 W=60 nf=12 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 180 -200 0 0 {name=M6 L=1 W=60 nf=12 model=pfet_01v8_lvt spiceprefix=X body=VDD}
N -160 -200 160 -200 {}
N 0 -200 0 -160 {}
N 0 -160 -40 -160 {}
N -200 -290 -200 -230 {}
N 200 -290 200 -230 {}
N -200 -170 -200 -90 {}
N 200 -170 200 -90 {}
N -200 -120 -100 -120 {}
N 200 -120 100 -120 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -220 -60 0 0 {name=M3 L=0.5 W=20 nf=4 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 220 -60 0 1 {name=M4 L=0.5 W=20 nf=4 model=nfet_01v8_lvt spiceprefix=X body=VSS}
N -200 -30 -200 70 {}
N 200 -30 200 70 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -220 100 0 0 {name=M1 L=0.5 W=48 nf=12 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 220 100 0 1 {name=M2 L=0.5 W=48 nf=12 model=nfet_01v8_lvt spiceprefix=X body=VSS}
N -240 100 -300 100 {}
N 240 100 300 100 {}
N -200 130 -200 180 {}
N -200 180 200 180 {}
N 200 180 200 130 {}
N 0 180 0 210 {}
C {sky130_fd_pr/nfet3_01v8.sym} -20 240 0 0 {name=M0 L=1 W=96 nf=16 model=nfet_01v8 spiceprefix=X body=VSS}
N -40 240 -100 240 {}
C {sky130_fd_pr/pfet3_01v8.sym} -420 -260 0 0 {name=M10 L=2 W=2 nf=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -380 20 0 1 {name=M9 L=0.5 W=10 nf=2 model=nfet_01v8_lvt spiceprefix=X body=VSS}
N -440 -260 -480 -260 {}
N -400 -230 -400 -10 {}
N -400 -60 -240 -60 {}
N -360 20 -200 20 {}
C {sky130_fd_pr/pfet3_01v8.sym} 420 -260 0 1 {name=M12 L=2 W=2 nf=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 380 20 0 0 {name=M11 L=0.5 W=10 nf=2 model=nfet_01v8_lvt spiceprefix=X body=VSS}
N 440 -260 480 -260 {}
C {lab_pin.sym} 480 -260 0 1 {name=l9 sig_type=std_logic lab=VBP}
N 400 -230 400 -10 {}
N 400 -60 240 -60 {}
N 360 20 200 20 {}
N -400 -400 400 -400 {}
N -400 -400 -400 -290 {}
N -200 -400 -200 -350 {}
N 200 -400 200 -350 {}
N 400 -400 400 -290 {}
N -560 -400 -400 -400 {}
N -400 320 400 320 {}
N -400 50 -400 320 {}
N 0 270 0 320 {}
N 400 50 400 320 {}
N -560 320 -400 320 {}
