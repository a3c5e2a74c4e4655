.subckt b P Q
r1 P x1_n 1k
r2 x1_n Q 1k
.ends b
