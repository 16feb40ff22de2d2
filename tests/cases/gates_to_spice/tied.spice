.subckt tied A Y0 Y1 VDD VSS
X_1_ A _0_ VSS VSS VDD VDD Y0 sky130_fd_sc_hd__nand2_1
X_2_ VSS A VSS VSS VDD VDD Y1 sky130_fd_sc_hd__nand2_1
X_3_ A VSS VSS VDD VDD _0_ sky130_fd_sc_hd__inv_1
.ends tied
