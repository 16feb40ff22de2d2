.subckt pair CLK A1 A2 Y Q0 Q1 VDD VSS
X_2_ A2 VDD VSS VSS VDD VDD Y sky130_fd_sc_hd__nand2_1
X_3_ Y VSS VSS VDD VDD state_next sky130_fd_sc_hd__inv_1
X_4_ CLK state_next VSS VSS VDD VDD Q0 sky130_fd_sc_hd__dfxtp_1
X_5_ CLK A1 VSS VSS VDD VDD Q1 _5__Q_N sky130_fd_sc_hd__dfxbp_1
.ends pair
