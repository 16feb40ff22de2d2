* armstage core

.subckt armstage_core VDD VSS VINP VINN VREFP VREFN RESP RESN TESTP TESTN PH1 PH1E PH2
+ D2 D1 D0 EN TEST TRIM1 TRIM0 HOLD F1 F2 F3 F4 F5 F6

* phases
xclk PH1 PH1E PH2 HOLD p1 p1b p1e p1eb p2 p2b VDD VSS clkgen

* sub-ADC, decides on the fall of PH1E
xsub VINP VINN VREFP VREFN p1eb vcm c1 c2 c3 c4 c5 c6 VDD VSS subadc

* code mux, reference switch drive, output code
xdac c1 c2 c3 c4 c5 c6 F1 F2 F3 F4 F5 F6 TEST p2
+ up1 up2 up3 up4 up5 up6 upb1 upb2 upb3 upb4 upb5 upb6
+ dn1 dn2 dn3 dn4 dn5 dn6 dnb1 dnb2 dnb3 dnb4 dnb5 dnb6
+ D0 D1 D2 VDD VSS dac_logic

* bias and summing-node replica
xbias EN TRIM1 TRIM0 vcmi vbn vcp vbp VDD VSS bias

* MDAC, OTA outputs joined to the feedback side
xmdac VINP VINN RESP RESN RESP RESN sp sn cmfb VREFP VREFN vcmi vcm p1 p1b p1e p2 p2b
+ up1 up2 up3 up4 up5 up6 upb1 upb2 upb3 upb4 upb5 upb6
+ dn1 dn2 dn3 dn4 dn5 dn6 dnb1 dnb2 dnb3 dnb4 dnb5 dnb6
+ vbn vcp vbp VDD VSS mdac_core

* test pin mux
xmux RESP RESN TESTP TESTN TEST VDD VSS testmux

.ends armstage_core
