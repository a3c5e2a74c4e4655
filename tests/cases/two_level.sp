* a two-level netlist with three npn13G2 instances, for measure.npn
.subckt pair inp inn outp outn tail vss
xq1 outp inp tail vss npn13G2 Nx=4
xq2 outn inn tail vss npn13G2 Nx=4
.ends pair
.subckt butrel a b c vss
xp a b n1 n2 c vss pair
xd n1 n1 c vss npn13G2
+ Nx=2
.ends butrel
xdut top_a top_b top_c 0 butrel
