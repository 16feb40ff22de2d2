v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VREFP switch} -400 -300 0 0 0.5 0.5 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=A}
C {iopin.sym} -400 40 0 0 {name=p2 lab=B}
C {ipin.sym} -400 80 0 0 {name=p3 lab=CKB}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.35 W=8 nf=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CKB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {low Vt because VREFP leaves only 1.15 V of gate drive} 40 -60 0 0 0.2 0.2 {}
