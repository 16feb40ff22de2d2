v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wire loads} 1820 -100 0 0 0.3 0.3 {}
T {Constant-gm bias and VCMI replica} -1960 -600 0 0 0.5 0.5 {}
T {M1, M2: core mirror: 1 uA per unit, L=4 for ro} -1960 460 0 0 0.22 0.22 {}
T {M4: K=4 against M3} -1960 488 0 0 0.22 0.22 {}
T {R1: sets gm of M3 near 1/R1} -1960 516 0 0 0.22 0.22 {}
T {M5: start-up: pulls PB low while NA is low} -1960 544 0 0 0.22 0.22 {}
T {M6: weak pull-up, 1.4 uA once running} -1960 572 0 0 0.22 0.22 {}
T {M7: releases start-up once NA rises} -1960 600 0 0 0.22 0.22 {}
T {M11: power-down: mirrors off} -1960 628 0 0 0.22 0.22 {}
T {M18: trim base: 4 units, 80 %} -1960 656 0 0 0.22 0.22 {}
T {M19: TRIM0 adds 1 unit} -1960 684 0 0 0.22 0.22 {}
T {M21: TRIM1 adds 2 units} -1960 712 0 0 0.22 0.22 {}
T {M23: tail diode, 1/24 of the OTA tail} -660 460 0 0 0.22 0.22 {}
T {M24: tail replica, one finger of the tail's 6 um fingers (1/16), at the tail's own Vds} -660 488 0 0 0.22 0.22 {}
T {M35: input replica sets that Vds, 1/8 of M1} -660 516 0 0 0.22 0.22 {}
T {M25: VBP load replica, 1/8 of M7; M41: CMFB load replica, 1/8 of M13, gated by VBP} -660 544 0 0 0.22 0.22 {}
T {M26: cascode replica, 1/8, sets the load Vds as in the OTA} -660 572 0 0 0.22 0.22 {}
T {R3: drop sets the OTA load Vds near 0.35 V} -660 600 0 0 0.22 0.22 {}
T {M28: cascode replica, 1/12} -660 628 0 0 0.22 0.22 {}
T {M29: 5 units from the core mirror, so VCMI never waits on VBP} -660 656 0 0 0.22 0.22 {}
T {M30: input replica, 1/12 of M1 at the same finger width} -660 684 0 0 0.22 0.22 {}
T {R4: drop of about one tail Vdsat} -660 712 0 0 0.22 0.22 {}
T {VCMI is the Vgs of a replica of the OTA input device at its current density at TRIM=01 (M30) plus the drop of R4,} -1960 780 0 0 0.3 0.3 {}
T {which follows the tail Vdsat because R4 is the same res_high_po as the constant-gm resistor R1.} -1960 816 0 0 0.3 0.3 {}
T {VCMI therefore follows the input pair's Vgs over process and temperature, so the telescopic OTA keeps} -1960 852 0 0 0.3 0.3 {}
T {its tail headroom and swing at 1.7 V and 0 C. The flip-around returns the summing node to VCMI in amplify.} -1960 888 0 0 0.3 0.3 {}
T {VCMI is never raised to buy headroom, because the top-plate switch would lose its overdrive.} -1960 924 0 0 0.3 0.3 {}
T {Operating point at tt, 1.8 V, 27 C, EN=1 and TRIM=01, from the closing operating point of benches/ota.sp on the schematic,} -1960 980 0 0 0.27 0.27 {}
T {run of 2026-12-23 by scripts/leaf_op.tcl. The core carries 2.02 uA in M2 and 2.03 uA in M1, with PB at 0.946 V, NA at 0.686 V} -1960 1012 0 0 0.27 0.27 {}
T {and 68 mV across R1. Start-up is off, with STB at 9 mV and 1.4 uA through M6. The VBN diode M23 carries 5.08 uA (M19 adds} -1960 1044 0 0 0.27 0.27 {}
T {1.02 uA, M21 is off) and VBN is 0.671 V. The VBP replica carries 7.25 uA, 3.25 uA in M25 and 4.00 uA in M41 (TR 0.162 V, PY 1.490 V, VBP 0.643 V), the VCP branch} -1960 1076 0 0 0.27 0.27 {}
T {5.14 uA (R3 drops 0.31 V, VCP 0.782 V) and the replica branch 5.08 uA (R4 drops 0.157 V, REPLICA 0.737 V).} -1960 1108 0 0 0.27 0.27 {}
C {ipin.sym} -1960 -100 0 0 {name=p26 lab=EN}
C {ipin.sym} -1960 -20 0 0 {name=p27 lab=TRIM1}
C {ipin.sym} -1960 -60 0 0 {name=p28 lab=TRIM0}
C {opin.sym} 2880 -150 0 0 {name=p15 lab=VCMI}
C {opin.sym} 100 0 0 0 {name=p7 lab=VBN}
C {opin.sym} 1340 -40 0 0 {name=p18 lab=VCP}
C {opin.sym} 1600 -40 0 0 {name=p23 lab=VBP}
C {iopin.sym} -1960 -460 0 1 {name=p24 lab=VDD}
C {iopin.sym} -1960 380 0 1 {name=p25 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -1820 -320 0 0 {name=M9 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X body=VDD}
N -1800 -460 -1800 -350 {}
C {lab_pin.sym} -1840 -320 0 0 {name=l1 sig_type=std_logic lab=EN}
C {sky130_fd_pr/nfet3_01v8.sym} -1820 240 0 0 {name=M10 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X body=VSS}
N -1800 270 -1800 380 {}
C {lab_pin.sym} -1840 240 0 0 {name=l2 sig_type=std_logic lab=EN}
N -1800 -290 -1800 210 {}
N -1800 -60 -1580 -60 {}
C {sky130_fd_pr/pfet3_01v8.sym} -1560 -320 0 0 {name=M6 L=8 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X body=VDD}
N -1540 -460 -1540 -350 {}
C {sky130_fd_pr/nfet3_01v8.sym} -1560 240 0 0 {name=M8 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X body=VSS}
N -1540 270 -1540 380 {}
N -1580 -320 -1580 240 {}
N -1580 240 -1580 350 {}
N -1580 350 -280 350 {}
N -280 350 -280 240 {}
N -1540 -290 -1540 210 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1260 240 0 1 {name=M7 L=0.5 W=2 nf=1 model=nfet_01v8_lvt spiceprefix=X body=VSS}
N -1280 270 -1280 380 {}
N -1540 150 -1280 150 {}
N -1280 150 -1280 210 {}
N -1280 150 -1060 150 {}
N -1060 150 -1060 240 {}
N -1240 240 -1240 330 {}
N -1240 330 -540 330 {}
N -540 330 -540 240 {}
C {sky130_fd_pr/pfet3_01v8.sym} -1040 -320 0 0 {name=M11 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X body=VDD}
N -1020 -460 -1020 -350 {}
C {lab_pin.sym} -1060 -320 0 0 {name=l3 sig_type=std_logic lab=EN}
C {sky130_fd_pr/nfet3_01v8.sym} -1040 240 0 0 {name=M5 L=1 W=1 nf=1 model=nfet_01v8 spiceprefix=X body=VSS}
N -1020 270 -1020 380 {}
N -1020 -290 -1020 210 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -780 -320 0 0 {name=M2 L=4 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X body=VDD mult=2}
N -760 -460 -760 -350 {}
C {sky130_fd_pr/nfet3_01v8.sym} -740 60 0 1 {name=M4 L=2 W=2 nf=1 model=nfet_01v8 spiceprefix=X body=VSS mult=4}
N -760 -290 -760 30 {}
N -760 90 -760 210 {}
C {sky130_fd_pr/res_high_po.sym} -760 240 0 0 {name=R1 W=0.35 L=33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -780 240 0 0 {name=l4 sig_type=std_logic lab=VSS}
N -760 270 -760 380 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -520 -320 0 0 {name=M1 L=4 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X body=VDD mult=2}
N -500 -460 -500 -350 {}
C {sky130_fd_pr/nfet3_01v8.sym} -520 240 0 0 {name=M3 L=2 W=2 nf=1 model=nfet_01v8 spiceprefix=X body=VSS}
N -500 270 -500 380 {}
N -500 -290 -500 210 {}
N -720 60 -540 60 {}
N -540 60 -540 240 {}
N -540 150 -500 150 {}
C {sky130_fd_pr/nfet3_01v8.sym} -260 240 0 0 {name=M12 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X body=VSS}
N -240 270 -240 380 {}
N -500 180 -240 180 {}
N -240 180 -240 210 {}
C {sky130_fd_pr/nfet3_01v8.sym} -260 60 0 0 {name=M13 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} -240 30 0 0 {name=l5 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -240 90 0 0 {name=l6 sig_type=std_logic lab=VSS}
N -280 60 -280 240 {}
N -1020 -240 -760 -240 {}
N -760 -240 960 -240 {}
N -800 -320 -800 -240 {}
N -540 -320 -540 -240 {}
N -20 -320 -20 -240 {}
N 340 -320 340 -240 {}
N 700 -320 700 -240 {}
N 960 -320 960 -240 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 0 -320 0 0 {name=M18 L=4 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X body=VDD mult=4}
N 20 -460 20 -350 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 240 0 0 {name=M23 L=1 W=4 nf=1 model=nfet_01v8 spiceprefix=X body=VSS}
N 20 270 20 380 {}
N 20 -290 20 210 {}
N -20 240 -20 150 {}
N -20 150 20 150 {}
N 20 -60 740 -60 {}
N 20 0 100 0 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 360 -320 0 0 {name=M19 L=4 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X body=VDD mult=1}
N 380 -460 380 -350 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 360 -180 0 0 {name=M20 L=0.35 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
N 380 -290 380 -210 {}
N 380 -150 380 -60 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 720 -320 0 0 {name=M21 L=4 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X body=VDD mult=2}
N 740 -460 740 -350 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 720 -180 0 0 {name=M22 L=0.35 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
N 740 -290 740 -210 {}
N 740 -150 740 -60 {}
C {sky130_fd_pr/pfet3_01v8.sym} 180 20 0 0 {name=M14 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 180 240 0 0 {name=M15 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X body=VSS}
N 200 270 200 380 {}
C {lab_pin.sym} 200 -10 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 20 0 0 {name=l9 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 160 240 0 0 {name=l10 sig_type=std_logic lab=TRIM0}
N 200 50 200 210 {}
N 200 120 340 120 {}
N 340 120 340 -180 {}
C {sky130_fd_pr/pfet3_01v8.sym} 540 20 0 0 {name=M16 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 540 240 0 0 {name=M17 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X body=VSS}
N 560 270 560 380 {}
C {lab_pin.sym} 560 -10 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 20 0 0 {name=l12 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 520 240 0 0 {name=l13 sig_type=std_logic lab=TRIM1}
N 560 50 560 210 {}
N 560 120 700 120 {}
N 700 120 700 -180 {}
N 340 -180 340 -180 {}
N 700 -180 700 -180 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 980 -320 0 0 {name=M29 L=4 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X body=VDD mult=5}
N 1000 -460 1000 -350 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 980 60 0 0 {name=M30 L=0.5 W=4 nf=1 model=nfet_01v8_lvt spiceprefix=X body=VSS}
N 1000 -290 1000 30 {}
N 960 60 960 0 {}
N 960 0 1000 0 {}
C {sky130_fd_pr/res_high_po.sym} 1000 240 0 0 {name=R4 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 240 0 0 {name=l14 sig_type=std_logic lab=VSS}
N 1000 270 1000 380 {}
N 1000 90 1000 210 {}
N 1000 -100 1080 -100 {}
C {sky130_fd_pr/res_high_po.sym} 1260 -320 0 0 {name=R3 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 -320 0 0 {name=l16 sig_type=std_logic lab=VSS}
N 1260 -460 1260 -350 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1240 -180 0 0 {name=M28 L=1 W=5 nf=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
N 1260 -290 1260 -210 {}
N 1260 -150 1260 210 {}
N 1220 -180 1220 -120 {}
N 1220 -120 1260 -120 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1240 240 0 0 {name=M27 L=1 W=4 nf=1 model=nfet_01v8 spiceprefix=X body=VSS}
N 1260 270 1260 380 {}
C {lab_pin.sym} 1220 240 0 0 {name=l17 sig_type=std_logic lab=VBN}
N 1260 -40 1340 -40 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 -320 0 0 {name=M25 L=2 W=8 nf=2 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 1700 -320 0 0 {name=M41 L=1 W=4 nf=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {lab_pin.sym} 1680 -320 0 0 {name=l35 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1720 -350 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -290 0 1 {name=l37 sig_type=std_logic lab=PY}
C {lab_pin.sym} 1520 -290 0 1 {name=l38 sig_type=std_logic lab=PY}
N 1520 -460 1520 -350 {}
C {lab_pin.sym} 1480 -320 0 0 {name=l19 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1500 -180 0 0 {name=M26 L=1 W=7.5 nf=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {lab_pin.sym} 1480 -180 0 0 {name=l20 sig_type=std_logic lab=VCP}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1500 60 0 0 {name=M35 L=0.5 W=6 nf=1 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {lab_pin.sym} 1480 60 0 0 {name=l21 sig_type=std_logic lab=VCMI}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 240 0 0 {name=M24 L=1 W=6 nf=1 model=nfet_01v8 spiceprefix=X body=VSS}
N 1520 270 1520 380 {}
C {lab_pin.sym} 1480 240 0 0 {name=l22 sig_type=std_logic lab=VBN}
N 1520 -290 1520 -210 {}
N 1520 -150 1520 30 {}
N 1520 90 1520 210 {}
N 1520 -40 1600 -40 {}
N -1960 -460 1520 -460 {}
N -1960 380 1520 380 {}
C {capa.sym} 1820 0 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 1820 -30 0 0 {name=l29 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1820 30 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {capa.sym} 1960 0 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 1960 -30 0 0 {name=l31 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1960 30 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {capa.sym} 2100 0 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 2100 -30 0 0 {name=l33 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2100 30 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {VCMI buffer} 2300 -600 0 0 0.5 0.5 {}
T {The summing nodes take VCMI every PH1E and return from amplify a few tens of mV off it, so a source of} 2300 -540 0 0 0.22 0.22 {}
T {43 kohm (R4 and the replica's 1/gm) is pumped by their switched-capacitor current. The follower gives} 2300 -512 0 0 0.22 0.22 {}
T {the replica's voltage at about 1/gm of M37, 5 kohm, and C1 holds it through each PH1E rise.} 2300 -484 0 0 0.22 0.22 {}
T {M36, M37: wide low-Vt pair in weak inversion for gm, at a lower density than M30 so TAIL keeps 0.2 V} 2300 460 0 0 0.22 0.22 {}
T {M38, M39: low-Vt load, so MIRROR stays above 0.85 V at 1.7 V and 0 C} 2300 488 0 0 0.22 0.22 {}
T {M40: four copies of the VBN diode, so the buffer current follows TRIM as the OTA tail does} 2300 516 0 0 0.22 0.22 {}
T {C1: 1 pF keeps the loop at 85 deg with the top-plate switches open, and holds the PH1E kick} 2300 544 0 0 0.22 0.22 {}
T {Operating point at tt, 1.8 V, 27 C, TRIM=01: M40 18.9 uA, REPLICA 0.737 V, VCMI 0.742 V, TAIL 0.203 V, MIRROR 1.058 V.} 2300 600 0 0 0.22 0.22 {}
T {9.4 uA} 2440 -60 0 0 0.22 0.22 {}
T {9.4 uA} 2640 -60 0 0 0.22 0.22 {}
T {18.9 uA} 2540 150 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2400 -320 0 0 {name=M38 L=1 W=4 nf=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2600 -320 0 0 {name=M39 L=1 W=4 nf=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2400 60 0 0 {name=M36 L=0.5 W=20 nf=4 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2600 60 0 0 {name=M37 L=0.5 W=20 nf=4 model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 240 0 0 {name=M40 L=1 W=4 nf=1 model=nfet_01v8 spiceprefix=X body=VSS mult=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {capa.sym} 2240 0 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 2240 -30 0 0 {name=l41 sig_type=std_logic lab=REPLICA}
C {lab_pin.sym} 2240 30 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -350 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 -350 0 1 {name=l44 sig_type=std_logic lab=VDD}
N 2420 -290 2420 30 {}
N 2380 -320 2380 -240 {}
N 2380 -240 2580 -240 {}
N 2580 -240 2580 -320 {}
N 2420 -240 2380 -240 {}
C {lab_pin.sym} 2420 -200 0 1 {name=l45 sig_type=std_logic lab=MIRROR}
N 2620 -290 2620 30 {}
N 2580 60 2580 -100 {}
N 2580 -100 2620 -100 {}
N 2620 -150 2800 -150 {}
N 2800 -150 2800 -30 {}
N 2800 -150 2880 -150 {}
C {lab_pin.sym} 2380 60 0 0 {name=l46 sig_type=std_logic lab=REPLICA}
N 2420 90 2420 150 {}
N 2420 150 2620 150 {}
N 2620 150 2620 90 {}
N 2520 150 2520 210 {}
C {lab_pin.sym} 2620 150 0 1 {name=l47 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2480 240 0 0 {name=l48 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2520 270 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2800 30 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 -100 2 0 {name=l40 sig_type=std_logic lab=REPLICA}
