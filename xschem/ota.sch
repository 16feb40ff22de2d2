v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Telescopic OTA} -400 -300 0 0 0.5 0.5 {}
T {The NMOS cascodes are gain-boosted because plain sizing gave 72 dB of secant gain against 74 dB.} -400 2000 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {opin.sym} -400 80 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 120 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=CMFB}
C {ipin.sym} -400 200 0 0 {name=p6 lab=VBN}
C {ipin.sym} -400 240 0 0 {name=p7 lab=VCP}
C {ipin.sym} -400 280 0 0 {name=p8 lab=VBP}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M1 L=0.5 W=48 nf=12 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l1 lab=X1}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 420 30 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 420 0 0 0 {name=l4 lab=VSS}
T {input pair: low Vt keeps VCMI low, W/L for 1 mS at 60 uA with a small gate} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M2 L=0.5 W=48 nf=12 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l5 lab=X2}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 820 30 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 820 0 0 0 {name=l8 lab=VSS}
T {matches M1} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M3 L=0.5 W=20 nf=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 lab=OUTN}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=G1}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=X1}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=VSS}
T {boosted NMOS cascode: small gate for a fast booster} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=M4 L=0.5 W=20 nf=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=G2}
C {lab_pin.sym} 1620 30 0 0 {name=l15 lab=X2}
C {lab_pin.sym} 1620 0 0 0 {name=l16 lab=VSS}
T {matches M3} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M5 L=1 W=60 nf=12 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l17 lab=OUTN}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=VCP}
C {lab_pin.sym} 2020 -30 0 0 {name=l19 lab=Y1}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=VDD}
T {PMOS cascode: low Vt keeps VCP above the bias sink at ss} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M6 L=1 W=60 nf=12 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l21 lab=OUTP}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=VCP}
C {lab_pin.sym} 20 270 0 0 {name=l23 lab=Y2}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=VDD}
T {matches M5} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M7 L=2 W=96 nf=24 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l25 lab=Y1}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=CMFB}
C {lab_pin.sym} 420 270 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 420 300 0 0 {name=l28 lab=VDD}
T {load: regular Vt and L=2 for ro, W for 0.2 V Vdsat} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M8 L=2 W=96 nf=24 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l29 lab=Y2}
C {lab_pin.sym} 780 300 0 0 {name=l30 lab=CMFB}
C {lab_pin.sym} 820 270 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 820 300 0 0 {name=l32 lab=VDD}
T {matches M7} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M0 L=1 W=96 nf=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l33 lab=TAIL}
C {lab_pin.sym} 1180 300 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 1220 330 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l36 lab=VSS}
T {tail: 24 times the bias diode, 120 uA at TRIM=01, wide for a short Vdsat} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 0 {name=M9 L=0.5 W=10 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l37 lab=G1}
C {lab_pin.sym} 1580 300 0 0 {name=l38 lab=X1}
C {lab_pin.sym} 1620 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l40 lab=VSS}
T {booster: wide so that X1 sits at its Vgs near 0.4 V} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M10 L=2 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l41 lab=G1}
C {lab_pin.sym} 1980 300 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 2020 270 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 2020 300 0 0 {name=l44 lab=VDD}
T {booster load: 1.25 uA, a quarter of the replica} 2040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M11 L=0.5 W=10 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l45 lab=G2}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=X2}
C {lab_pin.sym} 20 630 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M12 L=2 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l49 lab=G2}
C {lab_pin.sym} 380 600 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} 420 570 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 420 600 0 0 {name=l52 lab=VDD}
