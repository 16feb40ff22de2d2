v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VREFN switch} -400 -300 0 0 0.5 0.5 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=A}
C {iopin.sym} -400 40 0 0 {name=p2 lab=B}
C {ipin.sym} -400 80 0 0 {name=p3 lab=CK}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=4 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
