v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor CMFB} -400 -300 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VCM}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VBP}
C {opin.sym} -400 160 0 0 {name=p5 lab=CMFB}
C {ipin.sym} -400 200 0 0 {name=p6 lab=PH1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=PH1B}
C {ipin.sym} -400 280 0 0 {name=p8 lab=PH2}
C {ipin.sym} -400 320 0 0 {name=p9 lab=PH2B}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=CMFB}
T {sense capacitors, about 50 fF each, so the outputs see under 0.1 pF in amplify} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=OUTN}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=CMFB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=SA1}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=SB1}
T {refresh capacitors, as large as C1 so an error halves every cycle} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=SA2}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=SB2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=M1 L=0.15 W=0.5 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l9 lab=OUTP}
C {lab_pin.sym} 1580 0 0 0 {name=l10 lab=PH1}
C {lab_pin.sym} 1620 30 0 0 {name=l11 lab=SA1}
C {lab_pin.sym} 1620 0 0 0 {name=l12 lab=VSS}
T {small low-Vt gates: nodes sit at mid-rail and injection only moves the common mode} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M2 L=0.35 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} 1980 0 0 0 {name=l14 lab=PH1B}
C {lab_pin.sym} 2020 -30 0 0 {name=l15 lab=SA1}
C {lab_pin.sym} 2020 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M3 L=0.15 W=0.5 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=CMFB}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=PH1}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=SB1}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=M4 L=0.35 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l21 lab=CMFB}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=PH1B}
C {lab_pin.sym} 420 270 0 0 {name=l23 lab=SB1}
C {lab_pin.sym} 420 300 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=M5 L=0.15 W=0.5 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l25 lab=OUTN}
C {lab_pin.sym} 780 300 0 0 {name=l26 lab=PH1}
C {lab_pin.sym} 820 330 0 0 {name=l27 lab=SA2}
C {lab_pin.sym} 820 300 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=M6 L=0.35 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l29 lab=OUTN}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=PH1B}
C {lab_pin.sym} 1220 270 0 0 {name=l31 lab=SA2}
C {lab_pin.sym} 1220 300 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 0 {name=M7 L=0.15 W=0.5 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l33 lab=CMFB}
C {lab_pin.sym} 1580 300 0 0 {name=l34 lab=PH1}
C {lab_pin.sym} 1620 330 0 0 {name=l35 lab=SB2}
C {lab_pin.sym} 1620 300 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=M8 L=0.35 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l37 lab=CMFB}
C {lab_pin.sym} 1980 300 0 0 {name=l38 lab=PH1B}
C {lab_pin.sym} 2020 270 0 0 {name=l39 lab=SB2}
C {lab_pin.sym} 2020 300 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M9 L=0.15 W=0.5 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l41 lab=VCM}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=PH2}
C {lab_pin.sym} 20 630 0 0 {name=l43 lab=SA1}
C {lab_pin.sym} 20 600 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=M10 L=0.35 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l45 lab=VCM}
C {lab_pin.sym} 380 600 0 0 {name=l46 lab=PH2B}
C {lab_pin.sym} 420 570 0 0 {name=l47 lab=SA1}
C {lab_pin.sym} 420 600 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=M11 L=0.15 W=0.5 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l49 lab=VBP}
C {lab_pin.sym} 780 600 0 0 {name=l50 lab=PH2}
C {lab_pin.sym} 820 630 0 0 {name=l51 lab=SB1}
C {lab_pin.sym} 820 600 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=M12 L=0.35 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l53 lab=VBP}
C {lab_pin.sym} 1180 600 0 0 {name=l54 lab=PH2B}
C {lab_pin.sym} 1220 570 0 0 {name=l55 lab=SB1}
C {lab_pin.sym} 1220 600 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 0 {name=M13 L=0.15 W=0.5 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l57 lab=VCM}
C {lab_pin.sym} 1580 600 0 0 {name=l58 lab=PH2}
C {lab_pin.sym} 1620 630 0 0 {name=l59 lab=SA2}
C {lab_pin.sym} 1620 600 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 600 0 0 {name=M14 L=0.35 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l61 lab=VCM}
C {lab_pin.sym} 1980 600 0 0 {name=l62 lab=PH2B}
C {lab_pin.sym} 2020 570 0 0 {name=l63 lab=SA2}
C {lab_pin.sym} 2020 600 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=M15 L=0.15 W=0.5 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l65 lab=VBP}
C {lab_pin.sym} -20 900 0 0 {name=l66 lab=PH2}
C {lab_pin.sym} 20 930 0 0 {name=l67 lab=SB2}
C {lab_pin.sym} 20 900 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=M16 L=0.35 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l69 lab=VBP}
C {lab_pin.sym} 380 900 0 0 {name=l70 lab=PH2B}
C {lab_pin.sym} 420 870 0 0 {name=l71 lab=SB2}
C {lab_pin.sym} 420 900 0 0 {name=l72 lab=VDD}
