v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference ladder} -400 -200 0 0 0.5 0.5 {}
C {ipin.sym} -400 -120 0 0 {name=p1 lab=VREFP}
C {ipin.sym} -400 -80 0 0 {name=p2 lab=VREFN}
C {opin.sym} -400 -40 0 0 {name=p3 lab=T3}
C {opin.sym} -400 0 0 0 {name=p4 lab=T5}
C {opin.sym} -400 40 0 0 {name=p5 lab=T7}
C {opin.sym} -400 80 0 0 {name=p6 lab=T8}
C {opin.sym} -400 120 0 0 {name=p7 lab=T9}
C {opin.sym} -400 160 0 0 {name=p8 lab=T11}
C {opin.sym} -400 200 0 0 {name=p9 lab=T13}
C {iopin.sym} -400 240 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1.41 L=3.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=N1}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=R2 W=1.41 L=3.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 0 {name=l4 sig_type=std_logic lab=N2}
C {lab_pin.sym} 100 30 0 0 {name=l5 sig_type=std_logic lab=N1}
C {lab_pin.sym} 80 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R3 W=1.41 L=3.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l7 sig_type=std_logic lab=T3}
C {lab_pin.sym} 200 30 0 0 {name=l8 sig_type=std_logic lab=N2}
C {lab_pin.sym} 180 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R4 W=1.41 L=3.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l10 sig_type=std_logic lab=N4}
C {lab_pin.sym} 300 30 0 0 {name=l11 sig_type=std_logic lab=T3}
C {lab_pin.sym} 280 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R5 W=1.41 L=3.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l13 sig_type=std_logic lab=T5}
C {lab_pin.sym} 400 30 0 0 {name=l14 sig_type=std_logic lab=N4}
C {lab_pin.sym} 380 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=R6 W=1.41 L=3.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 0 {name=l16 sig_type=std_logic lab=N6}
C {lab_pin.sym} 500 30 0 0 {name=l17 sig_type=std_logic lab=T5}
C {lab_pin.sym} 480 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R7 W=1.41 L=3.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l19 sig_type=std_logic lab=T7}
C {lab_pin.sym} 600 30 0 0 {name=l20 sig_type=std_logic lab=N6}
C {lab_pin.sym} 580 0 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=R8 W=1.41 L=3.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 0 {name=l22 sig_type=std_logic lab=T8}
C {lab_pin.sym} 700 30 0 0 {name=l23 sig_type=std_logic lab=T7}
C {lab_pin.sym} 680 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R9 W=1.41 L=3.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l25 sig_type=std_logic lab=T9}
C {lab_pin.sym} 800 30 0 0 {name=l26 sig_type=std_logic lab=T8}
C {lab_pin.sym} 780 0 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R10 W=1.41 L=3.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l28 sig_type=std_logic lab=N10}
C {lab_pin.sym} 900 30 0 0 {name=l29 sig_type=std_logic lab=T9}
C {lab_pin.sym} 880 0 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R11 W=1.41 L=3.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l31 sig_type=std_logic lab=T11}
C {lab_pin.sym} 1000 30 0 0 {name=l32 sig_type=std_logic lab=N10}
C {lab_pin.sym} 980 0 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=R12 W=1.41 L=3.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l34 sig_type=std_logic lab=N12}
C {lab_pin.sym} 1100 30 0 0 {name=l35 sig_type=std_logic lab=T11}
C {lab_pin.sym} 1080 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R13 W=1.41 L=3.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l37 sig_type=std_logic lab=T13}
C {lab_pin.sym} 1200 30 0 0 {name=l38 sig_type=std_logic lab=N12}
C {lab_pin.sym} 1180 0 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=R14 W=1.41 L=3.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l40 sig_type=std_logic lab=N14}
C {lab_pin.sym} 1300 30 0 0 {name=l41 sig_type=std_logic lab=T13}
C {lab_pin.sym} 1280 0 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=R15 W=1.41 L=3.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l43 sig_type=std_logic lab=N15}
C {lab_pin.sym} 1400 30 0 0 {name=l44 sig_type=std_logic lab=N14}
C {lab_pin.sym} 1380 0 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R16 W=1.41 L=3.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l46 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1500 30 0 0 {name=l47 sig_type=std_logic lab=N15}
C {lab_pin.sym} 1480 0 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {units of about 1 kohm, res_high_po 1.41 x 3.3 um} 0 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C1 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 230 0 0 {name=l50 sig_type=std_logic lab=T3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 200 0 0 {name=C2 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 170 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 230 0 0 {name=l52 sig_type=std_logic lab=T5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=C3 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 230 0 0 {name=l54 sig_type=std_logic lab=T7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=C4 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 230 0 0 {name=l56 sig_type=std_logic lab=T8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C5 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 230 0 0 {name=l58 sig_type=std_logic lab=T9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 200 0 0 {name=C6 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 230 0 0 {name=l60 sig_type=std_logic lab=T11}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=C7 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 230 0 0 {name=l62 sig_type=std_logic lab=T13}
T {Tap capacitors of 19 x 19 um (0.74 pF). A tap then drops about as far as the input pins when the comparators fire,} 0 300 0 0 0.25 0.25 {}
T {so the kickback cancels in the threshold. A full 1 pF moved the outer thresholds out by about 10 mV.} 0 320 0 0 0.25 0.25 {}
