* a cell beside a level
.subckt bias a
r1 a 0 2k
.ends bias
.subckt stage a b
xcore a b mdac_core
.ends stage
