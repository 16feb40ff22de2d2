v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test mux} -400 -300 0 0 0.5 0.5 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=RESP}
C {iopin.sym} -400 40 0 0 {name=p2 lab=RESN}
C {iopin.sym} -400 80 0 0 {name=p3 lab=TESTP}
C {iopin.sym} -400 120 0 0 {name=p4 lab=TESTN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=TEST}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 0 0 0 {name=l8 lab=TEST}
C {lab_pin.sym} 40 0 0 0 {name=l9 lab=test_n}
T {low Vt for mid-rail levels, pair about 2 kohm at ss_cold} 240 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M1 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l10 lab=RESP}
C {lab_pin.sym} 280 0 0 0 {name=l11 lab=TEST}
C {lab_pin.sym} 320 30 0 0 {name=l12 lab=TESTP}
C {lab_pin.sym} 320 0 0 0 {name=l13 lab=VSS}
T {PMOS twice as wide to balance the pair} 240 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=M2 L=0.35 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l14 lab=RESP}
C {lab_pin.sym} 280 200 0 0 {name=l15 lab=test_n}
C {lab_pin.sym} 320 230 0 0 {name=l16 lab=TESTP}
C {lab_pin.sym} 320 200 0 0 {name=l17 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=M3 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l18 lab=RESN}
C {lab_pin.sym} 680 0 0 0 {name=l19 lab=TEST}
C {lab_pin.sym} 720 30 0 0 {name=l20 lab=TESTN}
C {lab_pin.sym} 720 0 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 200 0 0 {name=M4 L=0.35 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l22 lab=RESN}
C {lab_pin.sym} 680 200 0 0 {name=l23 lab=test_n}
C {lab_pin.sym} 720 230 0 0 {name=l24 lab=TESTN}
C {lab_pin.sym} 720 200 0 0 {name=l25 lab=VDD}
T {wire loads} 1200 -80 0 0 0.2 0.2 {}
C {capa.sym} 1200 0 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 -30 0 0 {name=l26 lab=RESP}
C {lab_pin.sym} 1200 30 0 0 {name=l27 lab=VSS}
C {capa.sym} 1280 0 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1280 -30 0 0 {name=l28 lab=RESN}
C {lab_pin.sym} 1280 30 0 0 {name=l29 lab=VSS}
