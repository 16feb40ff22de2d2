v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias and VCMI replica} -400 -300 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=EN}
C {ipin.sym} -400 40 0 0 {name=p2 lab=TRIM1}
C {ipin.sym} -400 80 0 0 {name=p3 lab=TRIM0}
C {opin.sym} -400 120 0 0 {name=p4 lab=VCMI}
C {opin.sym} -400 160 0 0 {name=p5 lab=VBN}
C {opin.sym} -400 200 0 0 {name=p6 lab=VCP}
C {opin.sym} -400 240 0 0 {name=p7 lab=VBP}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
T {VCMI is the Vgs of a replica of the OTA input device at its current density at TRIM=01 (M30) plus the drop of R4,
which follows the tail Vdsat because R4 is the same res_high_po as the constant-gm resistor R1.
VCMI therefore follows the input pair's Vgs over process and temperature, so the telescopic OTA keeps
its tail headroom and swing at 1.7 V and 0 C. The flip-around returns the summing node to VCMI in amplify.
VCMI is never raised to buy headroom, because the top-plate switch would lose its overdrive.} -400 2000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M1 L=4 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=2}
C {lab_pin.sym} 420 30 0 0 {name=l1 lab=NA}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 420 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l4 lab=VDD}
T {core mirror: 1 uA per unit, L=4 for ro} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M2 L=4 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=2}
C {lab_pin.sym} 820 30 0 0 {name=l5 lab=PB}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 820 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M3 L=2 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 lab=NA}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=NA}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M4 L=2 W=2 nf=1 model=nfet_01v8 spiceprefix=X mult=4}
C {lab_pin.sym} 1620 -30 0 0 {name=l13 lab=PB}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=NA}
C {lab_pin.sym} 1620 30 0 0 {name=l15 lab=NR}
C {lab_pin.sym} 1620 0 0 0 {name=l16 lab=VSS}
T {K=4 against M3} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R1 W=0.35 L=33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l17 lab=NR}
C {lab_pin.sym} 2000 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1980 0 0 0 {name=l19 lab=VSS}
T {sets gm of M3 near 1/R1} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M5 L=1 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l20 lab=PB}
C {lab_pin.sym} -20 300 0 0 {name=l21 lab=STB}
C {lab_pin.sym} 20 330 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l23 lab=VSS}
T {start-up: pulls PB low while NA is low} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M6 L=8 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l24 lab=STB}
C {lab_pin.sym} 380 300 0 0 {name=l25 lab=ENB}
C {lab_pin.sym} 420 270 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 420 300 0 0 {name=l27 lab=VDD}
T {weak pull-up, under 1 uA once running} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=M7 L=0.5 W=2 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l28 lab=STB}
C {lab_pin.sym} 780 300 0 0 {name=l29 lab=NA}
C {lab_pin.sym} 820 330 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l31 lab=VSS}
T {releases start-up once NA rises} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M8 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l32 lab=STB}
C {lab_pin.sym} 1180 300 0 0 {name=l33 lab=ENB}
C {lab_pin.sym} 1220 330 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M9 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l36 lab=ENB}
C {lab_pin.sym} 1580 300 0 0 {name=l37 lab=EN}
C {lab_pin.sym} 1620 270 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1620 300 0 0 {name=l39 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M10 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l40 lab=ENB}
C {lab_pin.sym} 1980 300 0 0 {name=l41 lab=EN}
C {lab_pin.sym} 2020 330 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 2020 300 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M11 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l44 lab=PB}
C {lab_pin.sym} -20 600 0 0 {name=l45 lab=EN}
C {lab_pin.sym} 20 570 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l47 lab=VDD}
T {power-down: mirrors off} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M12 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l48 lab=NA}
C {lab_pin.sym} 380 600 0 0 {name=l49 lab=ENB}
C {lab_pin.sym} 420 630 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M13 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l52 lab=VBN}
C {lab_pin.sym} 780 600 0 0 {name=l53 lab=ENB}
C {lab_pin.sym} 820 630 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M14 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l56 lab=T0B}
C {lab_pin.sym} 1180 600 0 0 {name=l57 lab=TRIM0}
C {lab_pin.sym} 1220 570 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1220 600 0 0 {name=l59 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M15 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l60 lab=T0B}
C {lab_pin.sym} 1580 600 0 0 {name=l61 lab=TRIM0}
C {lab_pin.sym} 1620 630 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1620 600 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=M16 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l64 lab=T1B}
C {lab_pin.sym} 1980 600 0 0 {name=l65 lab=TRIM1}
C {lab_pin.sym} 2020 570 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 2020 600 0 0 {name=l67 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M17 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l68 lab=T1B}
C {lab_pin.sym} -20 900 0 0 {name=l69 lab=TRIM1}
C {lab_pin.sym} 20 930 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=M18 L=4 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=4}
C {lab_pin.sym} 420 930 0 0 {name=l72 lab=VBN}
C {lab_pin.sym} 380 900 0 0 {name=l73 lab=PB}
C {lab_pin.sym} 420 870 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 420 900 0 0 {name=l75 lab=VDD}
T {trim base: 4 units, 80 %} 440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 900 0 0 {name=M19 L=4 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 820 930 0 0 {name=l76 lab=NT0}
C {lab_pin.sym} 780 900 0 0 {name=l77 lab=PB}
C {lab_pin.sym} 820 870 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 820 900 0 0 {name=l79 lab=VDD}
T {TRIM0 adds 1 unit} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=M20 L=0.35 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l80 lab=VBN}
C {lab_pin.sym} 1180 900 0 0 {name=l81 lab=T0B}
C {lab_pin.sym} 1220 870 0 0 {name=l82 lab=NT0}
C {lab_pin.sym} 1220 900 0 0 {name=l83 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 900 0 0 {name=M21 L=4 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=2}
C {lab_pin.sym} 1620 930 0 0 {name=l84 lab=NT1}
C {lab_pin.sym} 1580 900 0 0 {name=l85 lab=PB}
C {lab_pin.sym} 1620 870 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 1620 900 0 0 {name=l87 lab=VDD}
T {TRIM1 adds 2 units} 1640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 900 0 0 {name=M22 L=0.35 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 930 0 0 {name=l88 lab=VBN}
C {lab_pin.sym} 1980 900 0 0 {name=l89 lab=T1B}
C {lab_pin.sym} 2020 870 0 0 {name=l90 lab=NT1}
C {lab_pin.sym} 2020 900 0 0 {name=l91 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M23 L=1 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l92 lab=VBN}
C {lab_pin.sym} -20 1200 0 0 {name=l93 lab=VBN}
C {lab_pin.sym} 20 1230 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l95 lab=VSS}
T {tail diode, 1/24 of the OTA tail} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M24 L=1 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l96 lab=TR}
C {lab_pin.sym} 380 1200 0 0 {name=l97 lab=VBN}
C {lab_pin.sym} 420 1230 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l99 lab=VSS}
T {tail replica at the tail's own Vds, so the load replica carries exactly the OTA current} 440 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1200 0 0 {name=M35 L=0.5 W=4 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l100 lab=VBP}
C {lab_pin.sym} 780 1200 0 0 {name=l101 lab=VCMI}
C {lab_pin.sym} 820 1230 0 0 {name=l102 lab=TR}
C {lab_pin.sym} 820 1200 0 0 {name=l103 lab=VSS}
T {input replica sets that Vds} 840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M25 L=2 W=8 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l104 lab=PY}
C {lab_pin.sym} 1180 1200 0 0 {name=l105 lab=VBP}
C {lab_pin.sym} 1220 1170 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 1220 1200 0 0 {name=l107 lab=VDD}
T {load replica, 1/12 of the OTA load, reference for the CMFB} 1240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1200 0 0 {name=M26 L=1 W=5 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l108 lab=VBP}
C {lab_pin.sym} 1580 1200 0 0 {name=l109 lab=VCP}
C {lab_pin.sym} 1620 1170 0 0 {name=l110 lab=PY}
C {lab_pin.sym} 1620 1200 0 0 {name=l111 lab=VDD}
T {cascode replica sets the load Vds as in the OTA} 1640 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=M27 L=1 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l112 lab=VCP}
C {lab_pin.sym} 1980 1200 0 0 {name=l113 lab=VBN}
C {lab_pin.sym} 2020 1230 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 2020 1200 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=R3 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1470 0 0 {name=l116 lab=VDD}
C {lab_pin.sym} 0 1530 0 0 {name=l117 lab=NC3}
C {lab_pin.sym} -20 1500 0 0 {name=l118 lab=VSS}
T {drop sets the OTA load Vds near 0.35 V} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1500 0 0 {name=M28 L=1 W=5 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l119 lab=VCP}
C {lab_pin.sym} 380 1500 0 0 {name=l120 lab=VCP}
C {lab_pin.sym} 420 1470 0 0 {name=l121 lab=NC3}
C {lab_pin.sym} 420 1500 0 0 {name=l122 lab=VDD}
T {cascode replica, 1/12} 440 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1500 0 0 {name=M29 L=4 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=5}
C {lab_pin.sym} 820 1530 0 0 {name=l123 lab=VCMI}
C {lab_pin.sym} 780 1500 0 0 {name=l124 lab=PB}
C {lab_pin.sym} 820 1470 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 820 1500 0 0 {name=l126 lab=VDD}
T {5 units from the core mirror, so VCMI never waits on VBP} 840 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1500 0 0 {name=M30 L=0.5 W=4 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l127 lab=VCMI}
C {lab_pin.sym} 1180 1500 0 0 {name=l128 lab=VCMI}
C {lab_pin.sym} 1220 1530 0 0 {name=l129 lab=NR4}
C {lab_pin.sym} 1220 1500 0 0 {name=l130 lab=VSS}
T {input replica, 1/12 of M1 at the same finger width} 1240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1500 0 0 {name=R4 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1470 0 0 {name=l131 lab=NR4}
C {lab_pin.sym} 1600 1530 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 1580 1500 0 0 {name=l133 lab=VSS}
T {drop of about one tail Vdsat} 1640 1440 0 0 0.2 0.2 {}
T {wire loads} 0 1650 0 0 0.3 0.3 {}
C {capa.sym} 0 1800 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 0 1770 0 0 {name=l134 lab=VBN}
C {lab_pin.sym} 0 1830 0 0 {name=l135 lab=VSS}
C {capa.sym} 400 1800 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 400 1770 0 0 {name=l136 lab=VCMI}
C {lab_pin.sym} 400 1830 0 0 {name=l137 lab=VSS}
C {capa.sym} 800 1800 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 800 1770 0 0 {name=l138 lab=VBP}
C {lab_pin.sym} 800 1830 0 0 {name=l139 lab=VSS}
