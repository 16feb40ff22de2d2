* a level above the cells
.subckt stage a b
xcore a b mdac_core
.ends stage
