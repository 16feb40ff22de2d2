* no subcircuit here
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
