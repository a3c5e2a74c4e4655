.subckt a P Q
r1 P Q 1k
.ends a
