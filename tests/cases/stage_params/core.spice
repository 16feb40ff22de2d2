* drawn core
.subckt mdac_core a b
c1 a b 1p
.ends mdac_core
