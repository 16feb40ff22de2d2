* MDAC core

.subckt mdac_core VINP VINN OUTP OUTN RESP RESN SP SN CMFB VREFP VREFN VCMI VCM
+ PH1 PH1B PH1E PH2 PH2B
+ UP1 UP2 UP3 UP4 UP5 UP6 UPB1 UPB2 UPB3 UPB4 UPB5 UPB6
+ DN1 DN2 DN3 DN4 DN5 DN6 DNB1 DNB2 DNB3 DNB4 DNB5 DNB6
+ VBN VCP VBP VDD VSS

* OUTP and OUTN are the OTA outputs and RESP and RESN the feedback side. They are
* separate ports so that a loop probe can go between them; armstage_core joins them.
* SP, SN and CMFB are probe ports, left open above.

* place the VINP array, top plates on SP
XCP1 SP BP1 sky130_fd_pr__cap_mim_m3_1 W=8.8 L=8.8 MF=1 m=1
XCP2 SP BP2 sky130_fd_pr__cap_mim_m3_1 W=8.8 L=8.8 MF=1 m=1
XCP3 SP BP3 sky130_fd_pr__cap_mim_m3_1 W=8.8 L=8.8 MF=1 m=1
XCP4 SP BP4 sky130_fd_pr__cap_mim_m3_1 W=8.8 L=8.8 MF=1 m=1
XCP5 SP BP5 sky130_fd_pr__cap_mim_m3_1 W=8.8 L=8.8 MF=1 m=1
XCP6 SP BP6 sky130_fd_pr__cap_mim_m3_1 W=8.8 L=8.8 MF=1 m=1
XCP7 SP BP7 sky130_fd_pr__cap_mim_m3_1 W=8.8 L=8.8 MF=1 m=1
XCP8 SP BP8 sky130_fd_pr__cap_mim_m3_1 W=8.8 L=8.8 MF=1 m=1

* sample VINP
XSP1 VINP BP1 PH1 PH1B VDD VSS sw_input
XSP2 VINP BP2 PH1 PH1B VDD VSS sw_input
XSP3 VINP BP3 PH1 PH1B VDD VSS sw_input
XSP4 VINP BP4 PH1 PH1B VDD VSS sw_input
XSP5 VINP BP5 PH1 PH1B VDD VSS sw_input
XSP6 VINP BP6 PH1 PH1B VDD VSS sw_input
XSP7 VINP BP7 PH1 PH1B VDD VSS sw_input
XSP8 VINP BP8 PH1 PH1B VDD VSS sw_input

* flip units 7 and 8 to RESP
XFP7 RESP BP7 PH2 PH2B VDD VSS sw_feedback
XFP8 RESP BP8 PH2 PH2B VDD VSS sw_feedback

* steer units 1 to 6 to the references
XPP1 VREFP BP1 UPB1 VDD sw_refp
XNP1 VREFN BP1 DN1 VSS sw_refn
XPP2 VREFP BP2 UPB2 VDD sw_refp
XNP2 VREFN BP2 DN2 VSS sw_refn
XPP3 VREFP BP3 UPB3 VDD sw_refp
XNP3 VREFN BP3 DN3 VSS sw_refn
XPP4 VREFP BP4 UPB4 VDD sw_refp
XNP4 VREFN BP4 DN4 VSS sw_refn
XPP5 VREFP BP5 UPB5 VDD sw_refp
XNP5 VREFN BP5 DN5 VSS sw_refn
XPP6 VREFP BP6 UPB6 VDD sw_refp
XNP6 VREFN BP6 DN6 VSS sw_refn

* place the VINN array, top plates on SN
XCN1 SN BN1 sky130_fd_pr__cap_mim_m3_1 W=8.8 L=8.8 MF=1 m=1
XCN2 SN BN2 sky130_fd_pr__cap_mim_m3_1 W=8.8 L=8.8 MF=1 m=1
XCN3 SN BN3 sky130_fd_pr__cap_mim_m3_1 W=8.8 L=8.8 MF=1 m=1
XCN4 SN BN4 sky130_fd_pr__cap_mim_m3_1 W=8.8 L=8.8 MF=1 m=1
XCN5 SN BN5 sky130_fd_pr__cap_mim_m3_1 W=8.8 L=8.8 MF=1 m=1
XCN6 SN BN6 sky130_fd_pr__cap_mim_m3_1 W=8.8 L=8.8 MF=1 m=1
XCN7 SN BN7 sky130_fd_pr__cap_mim_m3_1 W=8.8 L=8.8 MF=1 m=1
XCN8 SN BN8 sky130_fd_pr__cap_mim_m3_1 W=8.8 L=8.8 MF=1 m=1

* sample VINN
XSN1 VINN BN1 PH1 PH1B VDD VSS sw_input
XSN2 VINN BN2 PH1 PH1B VDD VSS sw_input
XSN3 VINN BN3 PH1 PH1B VDD VSS sw_input
XSN4 VINN BN4 PH1 PH1B VDD VSS sw_input
XSN5 VINN BN5 PH1 PH1B VDD VSS sw_input
XSN6 VINN BN6 PH1 PH1B VDD VSS sw_input
XSN7 VINN BN7 PH1 PH1B VDD VSS sw_input
XSN8 VINN BN8 PH1 PH1B VDD VSS sw_input

* flip units 7 and 8 to RESN
XFN7 RESN BN7 PH2 PH2B VDD VSS sw_feedback
XFN8 RESN BN8 PH2 PH2B VDD VSS sw_feedback

* steer units 1 to 6 to the references
XPN1 VREFP BN1 DNB1 VDD sw_refp
XNN1 VREFN BN1 UP1 VSS sw_refn
XPN2 VREFP BN2 DNB2 VDD sw_refp
XNN2 VREFN BN2 UP2 VSS sw_refn
XPN3 VREFP BN3 DNB3 VDD sw_refp
XNN3 VREFN BN3 UP3 VSS sw_refn
XPN4 VREFP BN4 DNB4 VDD sw_refp
XNN4 VREFN BN4 UP4 VSS sw_refn
XPN5 VREFP BN5 DNB5 VDD sw_refp
XNN5 VREFN BN5 UP5 VSS sw_refn
XPN6 VREFP BN6 DNB6 VDD sw_refp
XNN6 VREFN BN6 UP6 VSS sw_refn

* reset top plates to VCMI
XTP SP VCMI PH1E VSS sw_top
XTN SN VCMI PH1E VSS sw_top

* short the residue in sampling
XR RESP RESN PH1 PH1B VDD VSS sw_reset

* put the VINP array on the inverting input
XOTA SN SP OUTP OUTN CMFB VBN VCP VBP VDD VSS ota
XCM RESP RESN VCM VBP CMFB PH1 PH1B PH2 PH2B VDD VSS cmfb

.ends mdac_core
