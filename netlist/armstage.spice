* armstage
.subckt armstage VDD VSS VINP VINN VREFP VREFN RESP RESN TESTP TESTN PH1 PH1E PH2
+ D2 D1 D0 EN TEST TRIM1 TRIM0

xseq PH2 EN TEST hold f1 f2 f3 f4 f5 f6 VDD VSS test_seq

xcore VDD VSS VINP VINN VREFP VREFN RESP RESN TESTP TESTN PH1 PH1E PH2
+ D2 D1 D0 EN TEST TRIM1 TRIM0 hold f1 f2 f3 f4 f5 f6 armstage_core

.ends armstage
