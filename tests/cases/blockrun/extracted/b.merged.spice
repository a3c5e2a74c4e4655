* b, extracted by Magic
.subckt b P Q
R0 P x1_n 1k
R1 x1_n Q 1k
Cw0 x1_n 0 1e-15
.ends b
