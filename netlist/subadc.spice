* sub-ADC

.subckt subadc VINP VINN VREFP VREFN CLK VCM C1 C2 C3 C4 C5 C6 VDD VSS

* reference ladder, tap 8 is VCM
xladder VREFP VREFN t3 t5 t7 VCM t9 t11 t13 VSS ladder

* comparators at -5/8 to +5/8 of Vref
* Threshold m/8 takes taps 8+m and 8-m, so a negative threshold swaps the taps.
xcomp1 VINP VINN t3 t13 CLK C1 VDD VSS comparator
xcomp2 VINP VINN t5 t11 CLK C2 VDD VSS comparator
xcomp3 VINP VINN t7 t9 CLK C3 VDD VSS comparator
xcomp4 VINP VINN t9 t7 CLK C4 VDD VSS comparator
xcomp5 VINP VINN t11 t5 CLK C5 VDD VSS comparator
xcomp6 VINP VINN t13 t3 CLK C6 VDD VSS comparator

.ends subadc
