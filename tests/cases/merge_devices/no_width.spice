.subckt no_width A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 l=0.5
.ends
