* no top level
.subckt other a b
R1 a b 1
.ends other
