* cells of a run
.subckt mdac_core a b
r1 a b 1k
.ends mdac_core
.subckt bias a
r1 a 0 1k
.ends bias
