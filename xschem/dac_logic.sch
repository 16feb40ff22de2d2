v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC logic} -400 -600 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=C1}
C {ipin.sym} -400 40 0 0 {name=p2 lab=C2}
C {ipin.sym} -400 80 0 0 {name=p3 lab=C3}
C {ipin.sym} -400 120 0 0 {name=p4 lab=C4}
C {ipin.sym} -400 160 0 0 {name=p5 lab=C5}
C {ipin.sym} -400 200 0 0 {name=p6 lab=C6}
C {ipin.sym} -400 240 0 0 {name=p7 lab=F1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=F2}
C {ipin.sym} -400 320 0 0 {name=p9 lab=F3}
C {ipin.sym} -400 360 0 0 {name=p10 lab=F4}
C {ipin.sym} -400 400 0 0 {name=p11 lab=F5}
C {ipin.sym} -400 440 0 0 {name=p12 lab=F6}
C {ipin.sym} -400 480 0 0 {name=p13 lab=TEST}
C {ipin.sym} -400 520 0 0 {name=p14 lab=P2}
C {opin.sym} -400 560 0 0 {name=p15 lab=UP1}
C {opin.sym} -400 600 0 0 {name=p16 lab=UP2}
C {opin.sym} -400 640 0 0 {name=p17 lab=UP3}
C {opin.sym} -400 680 0 0 {name=p18 lab=UP4}
C {opin.sym} -400 720 0 0 {name=p19 lab=UP5}
C {opin.sym} -400 760 0 0 {name=p20 lab=UP6}
C {opin.sym} -400 800 0 0 {name=p21 lab=UPB1}
C {opin.sym} -400 840 0 0 {name=p22 lab=UPB2}
C {opin.sym} -400 880 0 0 {name=p23 lab=UPB3}
C {opin.sym} -400 920 0 0 {name=p24 lab=UPB4}
C {opin.sym} -400 960 0 0 {name=p25 lab=UPB5}
C {opin.sym} -400 1000 0 0 {name=p26 lab=UPB6}
C {opin.sym} -400 1040 0 0 {name=p27 lab=DN1}
C {opin.sym} -400 1080 0 0 {name=p28 lab=DN2}
C {opin.sym} -400 1120 0 0 {name=p29 lab=DN3}
C {opin.sym} -400 1160 0 0 {name=p30 lab=DN4}
C {opin.sym} -400 1200 0 0 {name=p31 lab=DN5}
C {opin.sym} -400 1240 0 0 {name=p32 lab=DN6}
C {opin.sym} -400 1280 0 0 {name=p33 lab=DNB1}
C {opin.sym} -400 1320 0 0 {name=p34 lab=DNB2}
C {opin.sym} -400 1360 0 0 {name=p35 lab=DNB3}
C {opin.sym} -400 1400 0 0 {name=p36 lab=DNB4}
C {opin.sym} -400 1440 0 0 {name=p37 lab=DNB5}
C {opin.sym} -400 1480 0 0 {name=p38 lab=DNB6}
C {opin.sym} -400 1520 0 0 {name=p39 lab=D0}
C {opin.sym} -400 1560 0 0 {name=p40 lab=D1}
C {opin.sym} -400 1600 0 0 {name=p41 lab=D2}
C {iopin.sym} -400 1640 0 0 {name=p42 lab=VDD}
C {iopin.sym} -400 1680 0 0 {name=p43 lab=VSS}
T {hold back the P2 rise until a forced code from the PH2 rise has passed the mux} -260 -510 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} -200 -400 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -240 -400 0 0 {name=l44 lab=P2}
C {lab_pin.sym} -160 -400 0 0 {name=l45 lab=p2_late}
C {sky130_stdcells/nand2_2.sym} 0 -400 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 -420 0 0 {name=l46 lab=P2}
C {lab_pin.sym} -60 -380 0 0 {name=l47 lab=p2_late}
C {lab_pin.sym} 60 -400 0 0 {name=l48 lab=p2_gate_n}
T {twelve NAND inputs} 140 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 200 -450 0 0 {name=MP3 L=0.15 W=4 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 200 -350 0 0 {name=MN3 L=0.15 W=2.6 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 180 -450 180 -350 {lab=p2_gate_n}
N 160 -400 180 -400 {lab=p2_gate_n}
N 220 -420 220 -380 {lab=p2_gate}
N 220 -400 240 -400 {lab=p2_gate}
C {lab_pin.sym} 160 -400 0 0 {name=l49 lab=p2_gate_n}
C {lab_pin.sym} 240 -400 0 1 {name=l50 lab=p2_gate}
N 220 -490 220 -480 {lab=VDD}
N 220 -320 220 -310 {lab=VSS}
C {lab_pin.sym} 220 -490 0 0 {name=lp3 lab=VDD}
C {lab_pin.sym} 220 -310 0 0 {name=ln3 lab=VSS}
T {inv_4 drive} 250 -392 0 0 0.15 0.15 {}
T {code mux} -60 -110 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2_1.sym} 0 0 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 -20 0 0 {name=l51 lab=C1}
C {lab_pin.sym} -40 20 0 0 {name=l52 lab=F1}
C {lab_pin.sym} -40 60 0 0 {name=l53 lab=TEST}
C {lab_pin.sym} 40 0 0 0 {name=l54 lab=t1}
C {sky130_stdcells/inv_1.sym} 200 200 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 200 0 0 {name=l55 lab=t1}
C {lab_pin.sym} 240 200 0 0 {name=l56 lab=t1_n}
T {UP waits for DNB high} 340 -110 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 400 0 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 340 -40 0 0 {name=l57 lab=p2_gate}
C {lab_pin.sym} 340 0 0 0 {name=l58 lab=t1}
C {lab_pin.sym} 340 40 0 0 {name=l59 lab=DNB1}
C {lab_pin.sym} 460 0 0 0 {name=l60 lab=up1_n}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 600 -50 0 0 {name=MP7 L=0.15 W=4 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 600 50 0 0 {name=MN7 L=0.15 W=2.6 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 580 -50 580 50 {lab=up1_n}
N 560 0 580 0 {lab=up1_n}
N 620 -20 620 20 {lab=UP1}
N 620 0 640 0 {lab=UP1}
C {lab_pin.sym} 560 0 0 0 {name=l61 lab=up1_n}
C {lab_pin.sym} 640 0 0 1 {name=l62 lab=UP1}
N 620 -90 620 -80 {lab=VDD}
N 620 80 620 90 {lab=VSS}
C {lab_pin.sym} 620 -90 0 0 {name=lp7 lab=VDD}
C {lab_pin.sym} 620 90 0 0 {name=ln7 lab=VSS}
T {inv_4 drive} 650 8 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 800 -50 0 0 {name=MP8 L=0.15 W=4 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 800 50 0 0 {name=MN8 L=0.15 W=2.6 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 780 -50 780 50 {lab=UP1}
N 760 0 780 0 {lab=UP1}
N 820 -20 820 20 {lab=UPB1}
N 820 0 840 0 {lab=UPB1}
C {lab_pin.sym} 760 0 0 0 {name=l63 lab=UP1}
C {lab_pin.sym} 840 0 0 1 {name=l64 lab=UPB1}
N 820 -90 820 -80 {lab=VDD}
N 820 80 820 90 {lab=VSS}
C {lab_pin.sym} 820 -90 0 0 {name=lp8 lab=VDD}
C {lab_pin.sym} 820 90 0 0 {name=ln8 lab=VSS}
T {inv_4 drive} 850 8 0 0 0.15 0.15 {}
T {DN waits for UPB high} 340 190 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 400 300 0 0 {name=x9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 340 260 0 0 {name=l65 lab=p2_gate}
C {lab_pin.sym} 340 300 0 0 {name=l66 lab=t1_n}
C {lab_pin.sym} 340 340 0 0 {name=l67 lab=UPB1}
C {lab_pin.sym} 460 300 0 0 {name=l68 lab=dn1_n}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 600 250 0 0 {name=MP10 L=0.15 W=4 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 600 350 0 0 {name=MN10 L=0.15 W=2.6 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 580 250 580 350 {lab=dn1_n}
N 560 300 580 300 {lab=dn1_n}
N 620 280 620 320 {lab=DN1}
N 620 300 640 300 {lab=DN1}
C {lab_pin.sym} 560 300 0 0 {name=l69 lab=dn1_n}
C {lab_pin.sym} 640 300 0 1 {name=l70 lab=DN1}
N 620 210 620 220 {lab=VDD}
N 620 380 620 390 {lab=VSS}
C {lab_pin.sym} 620 210 0 0 {name=lp10 lab=VDD}
C {lab_pin.sym} 620 390 0 0 {name=ln10 lab=VSS}
T {inv_4 drive} 650 308 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 800 250 0 0 {name=MP11 L=0.15 W=4 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 800 350 0 0 {name=MN11 L=0.15 W=2.6 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 780 250 780 350 {lab=DN1}
N 760 300 780 300 {lab=DN1}
N 820 280 820 320 {lab=DNB1}
N 820 300 840 300 {lab=DNB1}
C {lab_pin.sym} 760 300 0 0 {name=l71 lab=DN1}
C {lab_pin.sym} 840 300 0 1 {name=l72 lab=DNB1}
N 820 210 820 220 {lab=VDD}
N 820 380 820 390 {lab=VSS}
C {lab_pin.sym} 820 210 0 0 {name=lp11 lab=VDD}
C {lab_pin.sym} 820 390 0 0 {name=ln11 lab=VSS}
T {inv_4 drive} 850 308 0 0 0.15 0.15 {}
C {sky130_stdcells/mux2_1.sym} 0 600 0 0 {name=x12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 580 0 0 {name=l73 lab=C2}
C {lab_pin.sym} -40 620 0 0 {name=l74 lab=F2}
C {lab_pin.sym} -40 660 0 0 {name=l75 lab=TEST}
C {lab_pin.sym} 40 600 0 0 {name=l76 lab=t2}
C {sky130_stdcells/inv_1.sym} 200 800 0 0 {name=x13 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 800 0 0 {name=l77 lab=t2}
C {lab_pin.sym} 240 800 0 0 {name=l78 lab=t2_n}
C {sky130_stdcells/nand3_1.sym} 400 600 0 0 {name=x14 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 340 560 0 0 {name=l79 lab=p2_gate}
C {lab_pin.sym} 340 600 0 0 {name=l80 lab=t2}
C {lab_pin.sym} 340 640 0 0 {name=l81 lab=DNB2}
C {lab_pin.sym} 460 600 0 0 {name=l82 lab=up2_n}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 600 550 0 0 {name=MP15 L=0.15 W=4 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 600 650 0 0 {name=MN15 L=0.15 W=2.6 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 580 550 580 650 {lab=up2_n}
N 560 600 580 600 {lab=up2_n}
N 620 580 620 620 {lab=UP2}
N 620 600 640 600 {lab=UP2}
C {lab_pin.sym} 560 600 0 0 {name=l83 lab=up2_n}
C {lab_pin.sym} 640 600 0 1 {name=l84 lab=UP2}
N 620 510 620 520 {lab=VDD}
N 620 680 620 690 {lab=VSS}
C {lab_pin.sym} 620 510 0 0 {name=lp15 lab=VDD}
C {lab_pin.sym} 620 690 0 0 {name=ln15 lab=VSS}
T {inv_4 drive} 650 608 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 800 550 0 0 {name=MP16 L=0.15 W=4 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 800 650 0 0 {name=MN16 L=0.15 W=2.6 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 780 550 780 650 {lab=UP2}
N 760 600 780 600 {lab=UP2}
N 820 580 820 620 {lab=UPB2}
N 820 600 840 600 {lab=UPB2}
C {lab_pin.sym} 760 600 0 0 {name=l85 lab=UP2}
C {lab_pin.sym} 840 600 0 1 {name=l86 lab=UPB2}
N 820 510 820 520 {lab=VDD}
N 820 680 820 690 {lab=VSS}
C {lab_pin.sym} 820 510 0 0 {name=lp16 lab=VDD}
C {lab_pin.sym} 820 690 0 0 {name=ln16 lab=VSS}
T {inv_4 drive} 850 608 0 0 0.15 0.15 {}
C {sky130_stdcells/nand3_1.sym} 400 900 0 0 {name=x17 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 340 860 0 0 {name=l87 lab=p2_gate}
C {lab_pin.sym} 340 900 0 0 {name=l88 lab=t2_n}
C {lab_pin.sym} 340 940 0 0 {name=l89 lab=UPB2}
C {lab_pin.sym} 460 900 0 0 {name=l90 lab=dn2_n}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 600 850 0 0 {name=MP18 L=0.15 W=4 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 600 950 0 0 {name=MN18 L=0.15 W=2.6 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 580 850 580 950 {lab=dn2_n}
N 560 900 580 900 {lab=dn2_n}
N 620 880 620 920 {lab=DN2}
N 620 900 640 900 {lab=DN2}
C {lab_pin.sym} 560 900 0 0 {name=l91 lab=dn2_n}
C {lab_pin.sym} 640 900 0 1 {name=l92 lab=DN2}
N 620 810 620 820 {lab=VDD}
N 620 980 620 990 {lab=VSS}
C {lab_pin.sym} 620 810 0 0 {name=lp18 lab=VDD}
C {lab_pin.sym} 620 990 0 0 {name=ln18 lab=VSS}
T {inv_4 drive} 650 908 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 800 850 0 0 {name=MP19 L=0.15 W=4 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 800 950 0 0 {name=MN19 L=0.15 W=2.6 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 780 850 780 950 {lab=DN2}
N 760 900 780 900 {lab=DN2}
N 820 880 820 920 {lab=DNB2}
N 820 900 840 900 {lab=DNB2}
C {lab_pin.sym} 760 900 0 0 {name=l93 lab=DN2}
C {lab_pin.sym} 840 900 0 1 {name=l94 lab=DNB2}
N 820 810 820 820 {lab=VDD}
N 820 980 820 990 {lab=VSS}
C {lab_pin.sym} 820 810 0 0 {name=lp19 lab=VDD}
C {lab_pin.sym} 820 990 0 0 {name=ln19 lab=VSS}
T {inv_4 drive} 850 908 0 0 0.15 0.15 {}
C {sky130_stdcells/mux2_1.sym} 0 1200 0 0 {name=x20 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1180 0 0 {name=l95 lab=C3}
C {lab_pin.sym} -40 1220 0 0 {name=l96 lab=F3}
C {lab_pin.sym} -40 1260 0 0 {name=l97 lab=TEST}
C {lab_pin.sym} 40 1200 0 0 {name=l98 lab=t3}
C {sky130_stdcells/inv_1.sym} 200 1400 0 0 {name=x21 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 1400 0 0 {name=l99 lab=t3}
C {lab_pin.sym} 240 1400 0 0 {name=l100 lab=t3_n}
C {sky130_stdcells/nand3_1.sym} 400 1200 0 0 {name=x22 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 340 1160 0 0 {name=l101 lab=p2_gate}
C {lab_pin.sym} 340 1200 0 0 {name=l102 lab=t3}
C {lab_pin.sym} 340 1240 0 0 {name=l103 lab=DNB3}
C {lab_pin.sym} 460 1200 0 0 {name=l104 lab=up3_n}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 600 1150 0 0 {name=MP23 L=0.15 W=4 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 600 1250 0 0 {name=MN23 L=0.15 W=2.6 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 580 1150 580 1250 {lab=up3_n}
N 560 1200 580 1200 {lab=up3_n}
N 620 1180 620 1220 {lab=UP3}
N 620 1200 640 1200 {lab=UP3}
C {lab_pin.sym} 560 1200 0 0 {name=l105 lab=up3_n}
C {lab_pin.sym} 640 1200 0 1 {name=l106 lab=UP3}
N 620 1110 620 1120 {lab=VDD}
N 620 1280 620 1290 {lab=VSS}
C {lab_pin.sym} 620 1110 0 0 {name=lp23 lab=VDD}
C {lab_pin.sym} 620 1290 0 0 {name=ln23 lab=VSS}
T {inv_4 drive} 650 1208 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 800 1150 0 0 {name=MP24 L=0.15 W=4 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 800 1250 0 0 {name=MN24 L=0.15 W=2.6 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 780 1150 780 1250 {lab=UP3}
N 760 1200 780 1200 {lab=UP3}
N 820 1180 820 1220 {lab=UPB3}
N 820 1200 840 1200 {lab=UPB3}
C {lab_pin.sym} 760 1200 0 0 {name=l107 lab=UP3}
C {lab_pin.sym} 840 1200 0 1 {name=l108 lab=UPB3}
N 820 1110 820 1120 {lab=VDD}
N 820 1280 820 1290 {lab=VSS}
C {lab_pin.sym} 820 1110 0 0 {name=lp24 lab=VDD}
C {lab_pin.sym} 820 1290 0 0 {name=ln24 lab=VSS}
T {inv_4 drive} 850 1208 0 0 0.15 0.15 {}
C {sky130_stdcells/nand3_1.sym} 400 1500 0 0 {name=x25 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 340 1460 0 0 {name=l109 lab=p2_gate}
C {lab_pin.sym} 340 1500 0 0 {name=l110 lab=t3_n}
C {lab_pin.sym} 340 1540 0 0 {name=l111 lab=UPB3}
C {lab_pin.sym} 460 1500 0 0 {name=l112 lab=dn3_n}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 600 1450 0 0 {name=MP26 L=0.15 W=4 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 600 1550 0 0 {name=MN26 L=0.15 W=2.6 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 580 1450 580 1550 {lab=dn3_n}
N 560 1500 580 1500 {lab=dn3_n}
N 620 1480 620 1520 {lab=DN3}
N 620 1500 640 1500 {lab=DN3}
C {lab_pin.sym} 560 1500 0 0 {name=l113 lab=dn3_n}
C {lab_pin.sym} 640 1500 0 1 {name=l114 lab=DN3}
N 620 1410 620 1420 {lab=VDD}
N 620 1580 620 1590 {lab=VSS}
C {lab_pin.sym} 620 1410 0 0 {name=lp26 lab=VDD}
C {lab_pin.sym} 620 1590 0 0 {name=ln26 lab=VSS}
T {inv_4 drive} 650 1508 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 800 1450 0 0 {name=MP27 L=0.15 W=4 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 800 1550 0 0 {name=MN27 L=0.15 W=2.6 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 780 1450 780 1550 {lab=DN3}
N 760 1500 780 1500 {lab=DN3}
N 820 1480 820 1520 {lab=DNB3}
N 820 1500 840 1500 {lab=DNB3}
C {lab_pin.sym} 760 1500 0 0 {name=l115 lab=DN3}
C {lab_pin.sym} 840 1500 0 1 {name=l116 lab=DNB3}
N 820 1410 820 1420 {lab=VDD}
N 820 1580 820 1590 {lab=VSS}
C {lab_pin.sym} 820 1410 0 0 {name=lp27 lab=VDD}
C {lab_pin.sym} 820 1590 0 0 {name=ln27 lab=VSS}
T {inv_4 drive} 850 1508 0 0 0.15 0.15 {}
C {sky130_stdcells/mux2_1.sym} 0 1800 0 0 {name=x28 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1780 0 0 {name=l117 lab=C4}
C {lab_pin.sym} -40 1820 0 0 {name=l118 lab=F4}
C {lab_pin.sym} -40 1860 0 0 {name=l119 lab=TEST}
C {lab_pin.sym} 40 1800 0 0 {name=l120 lab=t4}
C {sky130_stdcells/inv_1.sym} 200 2000 0 0 {name=x29 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 2000 0 0 {name=l121 lab=t4}
C {lab_pin.sym} 240 2000 0 0 {name=l122 lab=t4_n}
C {sky130_stdcells/nand3_1.sym} 400 1800 0 0 {name=x30 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 340 1760 0 0 {name=l123 lab=p2_gate}
C {lab_pin.sym} 340 1800 0 0 {name=l124 lab=t4}
C {lab_pin.sym} 340 1840 0 0 {name=l125 lab=DNB4}
C {lab_pin.sym} 460 1800 0 0 {name=l126 lab=up4_n}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 600 1750 0 0 {name=MP31 L=0.15 W=4 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 600 1850 0 0 {name=MN31 L=0.15 W=2.6 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 580 1750 580 1850 {lab=up4_n}
N 560 1800 580 1800 {lab=up4_n}
N 620 1780 620 1820 {lab=UP4}
N 620 1800 640 1800 {lab=UP4}
C {lab_pin.sym} 560 1800 0 0 {name=l127 lab=up4_n}
C {lab_pin.sym} 640 1800 0 1 {name=l128 lab=UP4}
N 620 1710 620 1720 {lab=VDD}
N 620 1880 620 1890 {lab=VSS}
C {lab_pin.sym} 620 1710 0 0 {name=lp31 lab=VDD}
C {lab_pin.sym} 620 1890 0 0 {name=ln31 lab=VSS}
T {inv_4 drive} 650 1808 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 800 1750 0 0 {name=MP32 L=0.15 W=4 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 800 1850 0 0 {name=MN32 L=0.15 W=2.6 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 780 1750 780 1850 {lab=UP4}
N 760 1800 780 1800 {lab=UP4}
N 820 1780 820 1820 {lab=UPB4}
N 820 1800 840 1800 {lab=UPB4}
C {lab_pin.sym} 760 1800 0 0 {name=l129 lab=UP4}
C {lab_pin.sym} 840 1800 0 1 {name=l130 lab=UPB4}
N 820 1710 820 1720 {lab=VDD}
N 820 1880 820 1890 {lab=VSS}
C {lab_pin.sym} 820 1710 0 0 {name=lp32 lab=VDD}
C {lab_pin.sym} 820 1890 0 0 {name=ln32 lab=VSS}
T {inv_4 drive} 850 1808 0 0 0.15 0.15 {}
C {sky130_stdcells/nand3_1.sym} 400 2100 0 0 {name=x33 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 340 2060 0 0 {name=l131 lab=p2_gate}
C {lab_pin.sym} 340 2100 0 0 {name=l132 lab=t4_n}
C {lab_pin.sym} 340 2140 0 0 {name=l133 lab=UPB4}
C {lab_pin.sym} 460 2100 0 0 {name=l134 lab=dn4_n}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 600 2050 0 0 {name=MP34 L=0.15 W=4 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 600 2150 0 0 {name=MN34 L=0.15 W=2.6 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 580 2050 580 2150 {lab=dn4_n}
N 560 2100 580 2100 {lab=dn4_n}
N 620 2080 620 2120 {lab=DN4}
N 620 2100 640 2100 {lab=DN4}
C {lab_pin.sym} 560 2100 0 0 {name=l135 lab=dn4_n}
C {lab_pin.sym} 640 2100 0 1 {name=l136 lab=DN4}
N 620 2010 620 2020 {lab=VDD}
N 620 2180 620 2190 {lab=VSS}
C {lab_pin.sym} 620 2010 0 0 {name=lp34 lab=VDD}
C {lab_pin.sym} 620 2190 0 0 {name=ln34 lab=VSS}
T {inv_4 drive} 650 2108 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 800 2050 0 0 {name=MP35 L=0.15 W=4 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 800 2150 0 0 {name=MN35 L=0.15 W=2.6 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 780 2050 780 2150 {lab=DN4}
N 760 2100 780 2100 {lab=DN4}
N 820 2080 820 2120 {lab=DNB4}
N 820 2100 840 2100 {lab=DNB4}
C {lab_pin.sym} 760 2100 0 0 {name=l137 lab=DN4}
C {lab_pin.sym} 840 2100 0 1 {name=l138 lab=DNB4}
N 820 2010 820 2020 {lab=VDD}
N 820 2180 820 2190 {lab=VSS}
C {lab_pin.sym} 820 2010 0 0 {name=lp35 lab=VDD}
C {lab_pin.sym} 820 2190 0 0 {name=ln35 lab=VSS}
T {inv_4 drive} 850 2108 0 0 0.15 0.15 {}
C {sky130_stdcells/mux2_1.sym} 0 2400 0 0 {name=x36 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 2380 0 0 {name=l139 lab=C5}
C {lab_pin.sym} -40 2420 0 0 {name=l140 lab=F5}
C {lab_pin.sym} -40 2460 0 0 {name=l141 lab=TEST}
C {lab_pin.sym} 40 2400 0 0 {name=l142 lab=t5}
C {sky130_stdcells/inv_1.sym} 200 2600 0 0 {name=x37 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 2600 0 0 {name=l143 lab=t5}
C {lab_pin.sym} 240 2600 0 0 {name=l144 lab=t5_n}
C {sky130_stdcells/nand3_1.sym} 400 2400 0 0 {name=x38 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 340 2360 0 0 {name=l145 lab=p2_gate}
C {lab_pin.sym} 340 2400 0 0 {name=l146 lab=t5}
C {lab_pin.sym} 340 2440 0 0 {name=l147 lab=DNB5}
C {lab_pin.sym} 460 2400 0 0 {name=l148 lab=up5_n}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 600 2350 0 0 {name=MP39 L=0.15 W=4 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 600 2450 0 0 {name=MN39 L=0.15 W=2.6 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 580 2350 580 2450 {lab=up5_n}
N 560 2400 580 2400 {lab=up5_n}
N 620 2380 620 2420 {lab=UP5}
N 620 2400 640 2400 {lab=UP5}
C {lab_pin.sym} 560 2400 0 0 {name=l149 lab=up5_n}
C {lab_pin.sym} 640 2400 0 1 {name=l150 lab=UP5}
N 620 2310 620 2320 {lab=VDD}
N 620 2480 620 2490 {lab=VSS}
C {lab_pin.sym} 620 2310 0 0 {name=lp39 lab=VDD}
C {lab_pin.sym} 620 2490 0 0 {name=ln39 lab=VSS}
T {inv_4 drive} 650 2408 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 800 2350 0 0 {name=MP40 L=0.15 W=4 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 800 2450 0 0 {name=MN40 L=0.15 W=2.6 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 780 2350 780 2450 {lab=UP5}
N 760 2400 780 2400 {lab=UP5}
N 820 2380 820 2420 {lab=UPB5}
N 820 2400 840 2400 {lab=UPB5}
C {lab_pin.sym} 760 2400 0 0 {name=l151 lab=UP5}
C {lab_pin.sym} 840 2400 0 1 {name=l152 lab=UPB5}
N 820 2310 820 2320 {lab=VDD}
N 820 2480 820 2490 {lab=VSS}
C {lab_pin.sym} 820 2310 0 0 {name=lp40 lab=VDD}
C {lab_pin.sym} 820 2490 0 0 {name=ln40 lab=VSS}
T {inv_4 drive} 850 2408 0 0 0.15 0.15 {}
C {sky130_stdcells/nand3_1.sym} 400 2700 0 0 {name=x41 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 340 2660 0 0 {name=l153 lab=p2_gate}
C {lab_pin.sym} 340 2700 0 0 {name=l154 lab=t5_n}
C {lab_pin.sym} 340 2740 0 0 {name=l155 lab=UPB5}
C {lab_pin.sym} 460 2700 0 0 {name=l156 lab=dn5_n}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 600 2650 0 0 {name=MP42 L=0.15 W=4 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 600 2750 0 0 {name=MN42 L=0.15 W=2.6 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 580 2650 580 2750 {lab=dn5_n}
N 560 2700 580 2700 {lab=dn5_n}
N 620 2680 620 2720 {lab=DN5}
N 620 2700 640 2700 {lab=DN5}
C {lab_pin.sym} 560 2700 0 0 {name=l157 lab=dn5_n}
C {lab_pin.sym} 640 2700 0 1 {name=l158 lab=DN5}
N 620 2610 620 2620 {lab=VDD}
N 620 2780 620 2790 {lab=VSS}
C {lab_pin.sym} 620 2610 0 0 {name=lp42 lab=VDD}
C {lab_pin.sym} 620 2790 0 0 {name=ln42 lab=VSS}
T {inv_4 drive} 650 2708 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 800 2650 0 0 {name=MP43 L=0.15 W=4 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 800 2750 0 0 {name=MN43 L=0.15 W=2.6 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 780 2650 780 2750 {lab=DN5}
N 760 2700 780 2700 {lab=DN5}
N 820 2680 820 2720 {lab=DNB5}
N 820 2700 840 2700 {lab=DNB5}
C {lab_pin.sym} 760 2700 0 0 {name=l159 lab=DN5}
C {lab_pin.sym} 840 2700 0 1 {name=l160 lab=DNB5}
N 820 2610 820 2620 {lab=VDD}
N 820 2780 820 2790 {lab=VSS}
C {lab_pin.sym} 820 2610 0 0 {name=lp43 lab=VDD}
C {lab_pin.sym} 820 2790 0 0 {name=ln43 lab=VSS}
T {inv_4 drive} 850 2708 0 0 0.15 0.15 {}
C {sky130_stdcells/mux2_1.sym} 0 3000 0 0 {name=x44 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 2980 0 0 {name=l161 lab=C6}
C {lab_pin.sym} -40 3020 0 0 {name=l162 lab=F6}
C {lab_pin.sym} -40 3060 0 0 {name=l163 lab=TEST}
C {lab_pin.sym} 40 3000 0 0 {name=l164 lab=t6}
C {sky130_stdcells/inv_1.sym} 200 3200 0 0 {name=x45 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 3200 0 0 {name=l165 lab=t6}
C {lab_pin.sym} 240 3200 0 0 {name=l166 lab=t6_n}
C {sky130_stdcells/nand3_1.sym} 400 3000 0 0 {name=x46 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 340 2960 0 0 {name=l167 lab=p2_gate}
C {lab_pin.sym} 340 3000 0 0 {name=l168 lab=t6}
C {lab_pin.sym} 340 3040 0 0 {name=l169 lab=DNB6}
C {lab_pin.sym} 460 3000 0 0 {name=l170 lab=up6_n}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 600 2950 0 0 {name=MP47 L=0.15 W=4 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 600 3050 0 0 {name=MN47 L=0.15 W=2.6 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 580 2950 580 3050 {lab=up6_n}
N 560 3000 580 3000 {lab=up6_n}
N 620 2980 620 3020 {lab=UP6}
N 620 3000 640 3000 {lab=UP6}
C {lab_pin.sym} 560 3000 0 0 {name=l171 lab=up6_n}
C {lab_pin.sym} 640 3000 0 1 {name=l172 lab=UP6}
N 620 2910 620 2920 {lab=VDD}
N 620 3080 620 3090 {lab=VSS}
C {lab_pin.sym} 620 2910 0 0 {name=lp47 lab=VDD}
C {lab_pin.sym} 620 3090 0 0 {name=ln47 lab=VSS}
T {inv_4 drive} 650 3008 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 800 2950 0 0 {name=MP48 L=0.15 W=4 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 800 3050 0 0 {name=MN48 L=0.15 W=2.6 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 780 2950 780 3050 {lab=UP6}
N 760 3000 780 3000 {lab=UP6}
N 820 2980 820 3020 {lab=UPB6}
N 820 3000 840 3000 {lab=UPB6}
C {lab_pin.sym} 760 3000 0 0 {name=l173 lab=UP6}
C {lab_pin.sym} 840 3000 0 1 {name=l174 lab=UPB6}
N 820 2910 820 2920 {lab=VDD}
N 820 3080 820 3090 {lab=VSS}
C {lab_pin.sym} 820 2910 0 0 {name=lp48 lab=VDD}
C {lab_pin.sym} 820 3090 0 0 {name=ln48 lab=VSS}
T {inv_4 drive} 850 3008 0 0 0.15 0.15 {}
C {sky130_stdcells/nand3_1.sym} 400 3300 0 0 {name=x49 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 340 3260 0 0 {name=l175 lab=p2_gate}
C {lab_pin.sym} 340 3300 0 0 {name=l176 lab=t6_n}
C {lab_pin.sym} 340 3340 0 0 {name=l177 lab=UPB6}
C {lab_pin.sym} 460 3300 0 0 {name=l178 lab=dn6_n}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 600 3250 0 0 {name=MP50 L=0.15 W=4 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 600 3350 0 0 {name=MN50 L=0.15 W=2.6 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 580 3250 580 3350 {lab=dn6_n}
N 560 3300 580 3300 {lab=dn6_n}
N 620 3280 620 3320 {lab=DN6}
N 620 3300 640 3300 {lab=DN6}
C {lab_pin.sym} 560 3300 0 0 {name=l179 lab=dn6_n}
C {lab_pin.sym} 640 3300 0 1 {name=l180 lab=DN6}
N 620 3210 620 3220 {lab=VDD}
N 620 3380 620 3390 {lab=VSS}
C {lab_pin.sym} 620 3210 0 0 {name=lp50 lab=VDD}
C {lab_pin.sym} 620 3390 0 0 {name=ln50 lab=VSS}
T {inv_4 drive} 650 3308 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 800 3250 0 0 {name=MP51 L=0.15 W=4 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 800 3350 0 0 {name=MN51 L=0.15 W=2.6 nf=4 mult=1 nrd="'0.14 / W'" nrs="'0.14 / W'" model=nfet_01v8 spiceprefix=X body=VSS}
N 780 3250 780 3350 {lab=DN6}
N 760 3300 780 3300 {lab=DN6}
N 820 3280 820 3320 {lab=DNB6}
N 820 3300 840 3300 {lab=DNB6}
C {lab_pin.sym} 760 3300 0 0 {name=l181 lab=DN6}
C {lab_pin.sym} 840 3300 0 1 {name=l182 lab=DNB6}
N 820 3210 820 3220 {lab=VDD}
N 820 3380 820 3390 {lab=VSS}
C {lab_pin.sym} 820 3210 0 0 {name=lp51 lab=VDD}
C {lab_pin.sym} 820 3390 0 0 {name=ln51 lab=VSS}
T {inv_4 drive} 850 3308 0 0 0.15 0.15 {}
T {count the ones of T} -60 3690 0 0 0.2 0.2 {}
C {sky130_stdcells/fa_1.sym} 0 3800 0 0 {name=x52 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 3760 0 0 {name=l183 lab=t1}
C {lab_pin.sym} -60 3800 0 0 {name=l184 lab=t2}
C {lab_pin.sym} -60 3840 0 0 {name=l185 lab=t3}
C {lab_pin.sym} 60 3760 0 0 {name=l186 lab=carry_low}
C {lab_pin.sym} 60 3840 0 0 {name=l187 lab=sum_low}
C {sky130_stdcells/fa_1.sym} 0 4000 0 0 {name=x53 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 3960 0 0 {name=l188 lab=t4}
C {lab_pin.sym} -60 4000 0 0 {name=l189 lab=t5}
C {lab_pin.sym} -60 4040 0 0 {name=l190 lab=t6}
C {lab_pin.sym} 60 3960 0 0 {name=l191 lab=carry_high}
C {lab_pin.sym} 60 4040 0 0 {name=l192 lab=sum_high}
C {sky130_stdcells/ha_1.sym} 300 3800 0 0 {name=x54 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 240 3760 0 0 {name=l193 lab=sum_low}
C {lab_pin.sym} 240 3840 0 0 {name=l194 lab=sum_high}
C {lab_pin.sym} 360 3760 0 0 {name=l195 lab=carry_sum}
C {lab_pin.sym} 360 3840 0 0 {name=l196 lab=d0_int}
C {sky130_stdcells/fa_1.sym} 300 4000 0 0 {name=x55 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 240 3960 0 0 {name=l197 lab=carry_low}
C {lab_pin.sym} 240 4000 0 0 {name=l198 lab=carry_high}
C {lab_pin.sym} 240 4040 0 0 {name=l199 lab=carry_sum}
C {lab_pin.sym} 360 3960 0 0 {name=l200 lab=d2_int}
C {lab_pin.sym} 360 4040 0 0 {name=l201 lab=d1_int}
C {sky130_stdcells/buf_2.sym} 600 3800 0 0 {name=x56 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 3800 0 0 {name=l202 lab=d0_int}
C {lab_pin.sym} 640 3800 0 0 {name=l203 lab=D0}
C {sky130_stdcells/buf_2.sym} 600 4000 0 0 {name=x57 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 4000 0 0 {name=l204 lab=d1_int}
C {lab_pin.sym} 640 4000 0 0 {name=l205 lab=D1}
C {sky130_stdcells/buf_2.sym} 600 4200 0 0 {name=x58 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 4200 0 0 {name=l206 lab=d2_int}
C {lab_pin.sym} 640 4200 0 0 {name=l207 lab=D2}
T {wire loads} 1200 4320 0 0 0.2 0.2 {}
C {capa.sym} 1200 4400 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 4370 0 0 {name=l208 lab=UP1}
C {lab_pin.sym} 1200 4430 0 0 {name=l209 lab=VSS}
C {capa.sym} 1280 4400 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1280 4370 0 0 {name=l210 lab=UP2}
C {lab_pin.sym} 1280 4430 0 0 {name=l211 lab=VSS}
C {capa.sym} 1360 4400 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1360 4370 0 0 {name=l212 lab=UP3}
C {lab_pin.sym} 1360 4430 0 0 {name=l213 lab=VSS}
C {capa.sym} 1440 4400 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1440 4370 0 0 {name=l214 lab=UP4}
C {lab_pin.sym} 1440 4430 0 0 {name=l215 lab=VSS}
C {capa.sym} 1520 4400 0 0 {name=Cw5 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1520 4370 0 0 {name=l216 lab=UP5}
C {lab_pin.sym} 1520 4430 0 0 {name=l217 lab=VSS}
C {capa.sym} 1600 4400 0 0 {name=Cw6 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1600 4370 0 0 {name=l218 lab=UP6}
C {lab_pin.sym} 1600 4430 0 0 {name=l219 lab=VSS}
C {capa.sym} 1680 4400 0 0 {name=Cw7 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1680 4370 0 0 {name=l220 lab=UPB1}
C {lab_pin.sym} 1680 4430 0 0 {name=l221 lab=VSS}
C {capa.sym} 1760 4400 0 0 {name=Cw8 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1760 4370 0 0 {name=l222 lab=UPB2}
C {lab_pin.sym} 1760 4430 0 0 {name=l223 lab=VSS}
C {capa.sym} 1840 4400 0 0 {name=Cw9 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1840 4370 0 0 {name=l224 lab=UPB3}
C {lab_pin.sym} 1840 4430 0 0 {name=l225 lab=VSS}
C {capa.sym} 1920 4400 0 0 {name=Cw10 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1920 4370 0 0 {name=l226 lab=UPB4}
C {lab_pin.sym} 1920 4430 0 0 {name=l227 lab=VSS}
C {capa.sym} 2000 4400 0 0 {name=Cw11 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 4370 0 0 {name=l228 lab=UPB5}
C {lab_pin.sym} 2000 4430 0 0 {name=l229 lab=VSS}
C {capa.sym} 2080 4400 0 0 {name=Cw12 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2080 4370 0 0 {name=l230 lab=UPB6}
C {lab_pin.sym} 2080 4430 0 0 {name=l231 lab=VSS}
C {capa.sym} 2160 4400 0 0 {name=Cw13 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2160 4370 0 0 {name=l232 lab=DN1}
C {lab_pin.sym} 2160 4430 0 0 {name=l233 lab=VSS}
C {capa.sym} 2240 4400 0 0 {name=Cw14 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2240 4370 0 0 {name=l234 lab=DN2}
C {lab_pin.sym} 2240 4430 0 0 {name=l235 lab=VSS}
C {capa.sym} 2320 4400 0 0 {name=Cw15 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2320 4370 0 0 {name=l236 lab=DN3}
C {lab_pin.sym} 2320 4430 0 0 {name=l237 lab=VSS}
C {capa.sym} 2400 4400 0 0 {name=Cw16 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2400 4370 0 0 {name=l238 lab=DN4}
C {lab_pin.sym} 2400 4430 0 0 {name=l239 lab=VSS}
C {capa.sym} 2480 4400 0 0 {name=Cw17 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2480 4370 0 0 {name=l240 lab=DN5}
C {lab_pin.sym} 2480 4430 0 0 {name=l241 lab=VSS}
C {capa.sym} 2560 4400 0 0 {name=Cw18 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2560 4370 0 0 {name=l242 lab=DN6}
C {lab_pin.sym} 2560 4430 0 0 {name=l243 lab=VSS}
C {capa.sym} 2640 4400 0 0 {name=Cw19 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2640 4370 0 0 {name=l244 lab=DNB1}
C {lab_pin.sym} 2640 4430 0 0 {name=l245 lab=VSS}
C {capa.sym} 2720 4400 0 0 {name=Cw20 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2720 4370 0 0 {name=l246 lab=DNB2}
C {lab_pin.sym} 2720 4430 0 0 {name=l247 lab=VSS}
C {capa.sym} 2800 4400 0 0 {name=Cw21 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2800 4370 0 0 {name=l248 lab=DNB3}
C {lab_pin.sym} 2800 4430 0 0 {name=l249 lab=VSS}
C {capa.sym} 2880 4400 0 0 {name=Cw22 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2880 4370 0 0 {name=l250 lab=DNB4}
C {lab_pin.sym} 2880 4430 0 0 {name=l251 lab=VSS}
C {capa.sym} 2960 4400 0 0 {name=Cw23 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2960 4370 0 0 {name=l252 lab=DNB5}
C {lab_pin.sym} 2960 4430 0 0 {name=l253 lab=VSS}
C {capa.sym} 3040 4400 0 0 {name=Cw24 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3040 4370 0 0 {name=l254 lab=DNB6}
C {lab_pin.sym} 3040 4430 0 0 {name=l255 lab=VSS}
