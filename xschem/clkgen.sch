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
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 400 150 0 0 {name=MP4 L=0.15 W=8 nf=8 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 400 250 0 0 {name=MN4 L=0.15 W=5.2 nf=8 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 380 150 380 250 {lab=p1_a}
N 360 200 380 200 {lab=p1_a}
N 420 180 420 220 {lab=p1_b}
N 420 200 440 200 {lab=p1_b}
C {lab_pin.sym} 360 200 0 0 {name=l21 lab=p1_a}
C {lab_pin.sym} 440 200 0 1 {name=l22 lab=p1_b}
N 420 110 420 120 {lab=VDD}
N 420 280 420 290 {lab=VSS}
C {lab_pin.sym} 420 110 0 0 {name=lp4 lab=VDD}
C {lab_pin.sym} 420 290 0 0 {name=ln4 lab=VSS}
T {inv_8 drive} 450 208 0 0 0.15 0.15 {}
T {three in parallel for 1 pF of TG and reset gates} 540 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 600 150 0 0 {name=MP5 L=0.15 W=16 nf=16 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 600 250 0 0 {name=MN5 L=0.15 W=10.4 nf=16 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 580 150 580 250 {lab=p1_b}
N 560 200 580 200 {lab=p1_b}
N 620 180 620 220 {lab=P1}
N 620 200 640 200 {lab=P1}
C {lab_pin.sym} 560 200 0 0 {name=l23 lab=p1_b}
C {lab_pin.sym} 640 200 0 1 {name=l24 lab=P1}
N 620 110 620 120 {lab=VDD}
N 620 280 620 290 {lab=VSS}
C {lab_pin.sym} 620 110 0 0 {name=lp5 lab=VDD}
C {lab_pin.sym} 620 290 0 0 {name=ln5 lab=VSS}
T {inv_16 drive} 650 208 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 600 350 0 0 {name=MP6 L=0.15 W=16 nf=16 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 600 450 0 0 {name=MN6 L=0.15 W=10.4 nf=16 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 580 350 580 450 {lab=p1_b}
N 560 400 580 400 {lab=p1_b}
N 620 380 620 420 {lab=P1}
N 620 400 640 400 {lab=P1}
C {lab_pin.sym} 560 400 0 0 {name=l25 lab=p1_b}
C {lab_pin.sym} 640 400 0 1 {name=l26 lab=P1}
N 620 310 620 320 {lab=VDD}
N 620 480 620 490 {lab=VSS}
C {lab_pin.sym} 620 310 0 0 {name=lp6 lab=VDD}
C {lab_pin.sym} 620 490 0 0 {name=ln6 lab=VSS}
T {inv_16 drive} 650 408 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 600 550 0 0 {name=MP7 L=0.15 W=16 nf=16 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 600 650 0 0 {name=MN7 L=0.15 W=10.4 nf=16 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 580 550 580 650 {lab=p1_b}
N 560 600 580 600 {lab=p1_b}
N 620 580 620 620 {lab=P1}
N 620 600 640 600 {lab=P1}
C {lab_pin.sym} 560 600 0 0 {name=l27 lab=p1_b}
C {lab_pin.sym} 640 600 0 1 {name=l28 lab=P1}
N 620 510 620 520 {lab=VDD}
N 620 680 620 690 {lab=VSS}
C {lab_pin.sym} 620 510 0 0 {name=lp7 lab=VDD}
C {lab_pin.sym} 620 690 0 0 {name=ln7 lab=VSS}
T {inv_16 drive} 650 608 0 0 0.15 0.15 {}
T {one stage late, so P2 waits for P1B} 340 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 400 750 0 0 {name=MP8 L=0.15 W=8 nf=8 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 400 850 0 0 {name=MN8 L=0.15 W=5.2 nf=8 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 380 750 380 850 {lab=p1_b}
N 360 800 380 800 {lab=p1_b}
N 420 780 420 820 {lab=p1_c}
N 420 800 440 800 {lab=p1_c}
C {lab_pin.sym} 360 800 0 0 {name=l29 lab=p1_b}
C {lab_pin.sym} 440 800 0 1 {name=l30 lab=p1_c}
N 420 710 420 720 {lab=VDD}
N 420 880 420 890 {lab=VSS}
C {lab_pin.sym} 420 710 0 0 {name=lp8 lab=VDD}
C {lab_pin.sym} 420 890 0 0 {name=ln8 lab=VSS}
T {inv_8 drive} 450 808 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 600 750 0 0 {name=MP9 L=0.15 W=16 nf=16 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 600 850 0 0 {name=MN9 L=0.15 W=10.4 nf=16 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 580 750 580 850 {lab=p1_c}
N 560 800 580 800 {lab=p1_c}
N 620 780 620 820 {lab=P1B}
N 620 800 640 800 {lab=P1B}
C {lab_pin.sym} 560 800 0 0 {name=l31 lab=p1_c}
C {lab_pin.sym} 640 800 0 1 {name=l32 lab=P1B}
N 620 710 620 720 {lab=VDD}
N 620 880 620 890 {lab=VSS}
C {lab_pin.sym} 620 710 0 0 {name=lp9 lab=VDD}
C {lab_pin.sym} 620 890 0 0 {name=ln9 lab=VSS}
T {inv_16 drive} 650 808 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 600 950 0 0 {name=MP10 L=0.15 W=16 nf=16 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 600 1050 0 0 {name=MN10 L=0.15 W=10.4 nf=16 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 580 950 580 1050 {lab=p1_c}
N 560 1000 580 1000 {lab=p1_c}
N 620 980 620 1020 {lab=P1B}
N 620 1000 640 1000 {lab=P1B}
C {lab_pin.sym} 560 1000 0 0 {name=l33 lab=p1_c}
C {lab_pin.sym} 640 1000 0 1 {name=l34 lab=P1B}
N 620 910 620 920 {lab=VDD}
N 620 1080 620 1090 {lab=VSS}
C {lab_pin.sym} 620 910 0 0 {name=lp10 lab=VDD}
C {lab_pin.sym} 620 1090 0 0 {name=ln10 lab=VSS}
T {inv_16 drive} 650 1008 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 600 1150 0 0 {name=MP11 L=0.15 W=16 nf=16 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 600 1250 0 0 {name=MN11 L=0.15 W=10.4 nf=16 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 580 1150 580 1250 {lab=p1_c}
N 560 1200 580 1200 {lab=p1_c}
N 620 1180 620 1220 {lab=P1B}
N 620 1200 640 1200 {lab=P1B}
C {lab_pin.sym} 560 1200 0 0 {name=l35 lab=p1_c}
C {lab_pin.sym} 640 1200 0 1 {name=l36 lab=P1B}
N 620 1110 620 1120 {lab=VDD}
N 620 1280 620 1290 {lab=VSS}
C {lab_pin.sym} 620 1110 0 0 {name=lp11 lab=VDD}
C {lab_pin.sym} 620 1290 0 0 {name=ln11 lab=VSS}
T {inv_16 drive} 650 1208 0 0 0.15 0.15 {}
T {same gating for the top-plate phase} -60 1290 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 0 1400 0 0 {name=x12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1360 0 0 {name=l37 lab=PH1E}
C {lab_pin.sym} -60 1400 0 0 {name=l38 lab=hold_n}
C {lab_pin.sym} -60 1440 0 0 {name=l39 lab=P2B}
C {lab_pin.sym} 60 1400 0 0 {name=l40 lab=p1e_n}
C {sky130_stdcells/inv_2.sym} 200 1400 0 0 {name=x13 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 1400 0 0 {name=l41 lab=p1e_n}
C {lab_pin.sym} 240 1400 0 0 {name=l42 lab=p1e_a}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 400 1350 0 0 {name=MP14 L=0.15 W=6 nf=6 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 400 1450 0 0 {name=MN14 L=0.15 W=3.9 nf=6 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 380 1350 380 1450 {lab=p1e_a}
N 360 1400 380 1400 {lab=p1e_a}
N 420 1380 420 1420 {lab=p1e_b}
N 420 1400 440 1400 {lab=p1e_b}
C {lab_pin.sym} 360 1400 0 0 {name=l43 lab=p1e_a}
C {lab_pin.sym} 440 1400 0 1 {name=l44 lab=p1e_b}
N 420 1310 420 1320 {lab=VDD}
N 420 1480 420 1490 {lab=VSS}
C {lab_pin.sym} 420 1310 0 0 {name=lp14 lab=VDD}
C {lab_pin.sym} 420 1490 0 0 {name=ln14 lab=VSS}
T {inv_6 drive} 450 1408 0 0 0.15 0.15 {}
T {about 0.3 pF of top-plate gates} 540 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 600 1350 0 0 {name=MP15 L=0.15 W=16 nf=16 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 600 1450 0 0 {name=MN15 L=0.15 W=10.4 nf=16 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 580 1350 580 1450 {lab=p1e_b}
N 560 1400 580 1400 {lab=p1e_b}
N 620 1380 620 1420 {lab=P1E}
N 620 1400 640 1400 {lab=P1E}
C {lab_pin.sym} 560 1400 0 0 {name=l45 lab=p1e_b}
C {lab_pin.sym} 640 1400 0 1 {name=l46 lab=P1E}
N 620 1310 620 1320 {lab=VDD}
N 620 1480 620 1490 {lab=VSS}
C {lab_pin.sym} 620 1310 0 0 {name=lp15 lab=VDD}
C {lab_pin.sym} 620 1490 0 0 {name=ln15 lab=VSS}
T {inv_16 drive} 650 1408 0 0 0.15 0.15 {}
T {six comparator clocks, about 0.1 pF} 540 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 600 1550 0 0 {name=MP16 L=0.15 W=6 nf=6 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 600 1650 0 0 {name=MN16 L=0.15 W=3.9 nf=6 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 580 1550 580 1650 {lab=P1E}
N 560 1600 580 1600 {lab=P1E}
N 620 1580 620 1620 {lab=P1EB}
N 620 1600 640 1600 {lab=P1EB}
C {lab_pin.sym} 560 1600 0 0 {name=l47 lab=P1E}
C {lab_pin.sym} 640 1600 0 1 {name=l48 lab=P1EB}
N 620 1510 620 1520 {lab=VDD}
N 620 1680 620 1690 {lab=VSS}
C {lab_pin.sym} 620 1510 0 0 {name=lp16 lab=VDD}
C {lab_pin.sym} 620 1690 0 0 {name=ln16 lab=VSS}
T {inv_6 drive} 650 1608 0 0 0.15 0.15 {}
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
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 400 1950 0 0 {name=MP21 L=0.15 W=8 nf=8 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 400 2050 0 0 {name=MN21 L=0.15 W=5.2 nf=8 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 380 1950 380 2050 {lab=p2_a}
N 360 2000 380 2000 {lab=p2_a}
N 420 1980 420 2020 {lab=p2_b}
N 420 2000 440 2000 {lab=p2_b}
C {lab_pin.sym} 360 2000 0 0 {name=l60 lab=p2_a}
C {lab_pin.sym} 440 2000 0 1 {name=l61 lab=p2_b}
N 420 1910 420 1920 {lab=VDD}
N 420 2080 420 2090 {lab=VSS}
C {lab_pin.sym} 420 1910 0 0 {name=lp21 lab=VDD}
C {lab_pin.sym} 420 2090 0 0 {name=ln21 lab=VSS}
T {inv_8 drive} 450 2008 0 0 0.15 0.15 {}
T {two in parallel for 0.5 pF of feedback TG, CMFB and DAC gates} 540 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 600 1950 0 0 {name=MP22 L=0.15 W=16 nf=16 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 600 2050 0 0 {name=MN22 L=0.15 W=10.4 nf=16 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 580 1950 580 2050 {lab=p2_b}
N 560 2000 580 2000 {lab=p2_b}
N 620 1980 620 2020 {lab=P2}
N 620 2000 640 2000 {lab=P2}
C {lab_pin.sym} 560 2000 0 0 {name=l62 lab=p2_b}
C {lab_pin.sym} 640 2000 0 1 {name=l63 lab=P2}
N 620 1910 620 1920 {lab=VDD}
N 620 2080 620 2090 {lab=VSS}
C {lab_pin.sym} 620 1910 0 0 {name=lp22 lab=VDD}
C {lab_pin.sym} 620 2090 0 0 {name=ln22 lab=VSS}
T {inv_16 drive} 650 2008 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 600 2150 0 0 {name=MP23 L=0.15 W=16 nf=16 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 600 2250 0 0 {name=MN23 L=0.15 W=10.4 nf=16 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 580 2150 580 2250 {lab=p2_b}
N 560 2200 580 2200 {lab=p2_b}
N 620 2180 620 2220 {lab=P2}
N 620 2200 640 2200 {lab=P2}
C {lab_pin.sym} 560 2200 0 0 {name=l64 lab=p2_b}
C {lab_pin.sym} 640 2200 0 1 {name=l65 lab=P2}
N 620 2110 620 2120 {lab=VDD}
N 620 2280 620 2290 {lab=VSS}
C {lab_pin.sym} 620 2110 0 0 {name=lp23 lab=VDD}
C {lab_pin.sym} 620 2290 0 0 {name=ln23 lab=VSS}
T {inv_16 drive} 650 2208 0 0 0.15 0.15 {}
T {one stage late, so P1 waits for P2B} 340 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 400 2350 0 0 {name=MP24 L=0.15 W=8 nf=8 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 400 2450 0 0 {name=MN24 L=0.15 W=5.2 nf=8 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 380 2350 380 2450 {lab=p2_b}
N 360 2400 380 2400 {lab=p2_b}
N 420 2380 420 2420 {lab=p2_c}
N 420 2400 440 2400 {lab=p2_c}
C {lab_pin.sym} 360 2400 0 0 {name=l66 lab=p2_b}
C {lab_pin.sym} 440 2400 0 1 {name=l67 lab=p2_c}
N 420 2310 420 2320 {lab=VDD}
N 420 2480 420 2490 {lab=VSS}
C {lab_pin.sym} 420 2310 0 0 {name=lp24 lab=VDD}
C {lab_pin.sym} 420 2490 0 0 {name=ln24 lab=VSS}
T {inv_8 drive} 450 2408 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 600 2350 0 0 {name=MP25 L=0.15 W=16 nf=16 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 600 2450 0 0 {name=MN25 L=0.15 W=10.4 nf=16 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 580 2350 580 2450 {lab=p2_c}
N 560 2400 580 2400 {lab=p2_c}
N 620 2380 620 2420 {lab=P2B}
N 620 2400 640 2400 {lab=P2B}
C {lab_pin.sym} 560 2400 0 0 {name=l68 lab=p2_c}
C {lab_pin.sym} 640 2400 0 1 {name=l69 lab=P2B}
N 620 2310 620 2320 {lab=VDD}
N 620 2480 620 2490 {lab=VSS}
C {lab_pin.sym} 620 2310 0 0 {name=lp25 lab=VDD}
C {lab_pin.sym} 620 2490 0 0 {name=ln25 lab=VSS}
T {inv_16 drive} 650 2408 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 600 2550 0 0 {name=MP26 L=0.15 W=16 nf=16 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 600 2650 0 0 {name=MN26 L=0.15 W=10.4 nf=16 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 580 2550 580 2650 {lab=p2_c}
N 560 2600 580 2600 {lab=p2_c}
N 620 2580 620 2620 {lab=P2B}
N 620 2600 640 2600 {lab=P2B}
C {lab_pin.sym} 560 2600 0 0 {name=l70 lab=p2_c}
C {lab_pin.sym} 640 2600 0 1 {name=l71 lab=P2B}
N 620 2510 620 2520 {lab=VDD}
N 620 2680 620 2690 {lab=VSS}
C {lab_pin.sym} 620 2510 0 0 {name=lp26 lab=VDD}
C {lab_pin.sym} 620 2690 0 0 {name=ln26 lab=VSS}
T {inv_16 drive} 650 2608 0 0 0.15 0.15 {}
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
