* npn13G2 instances whose lines end in inline comments, as ngspice reads them, for measure.npn
.subckt cmp inp inn c1 c2 t vss
xq1 c1 inp t vss npn13G2 Nx=1 $ a comment after a dollar sign
xq2 c2 inn t vss npn13G2 Nx=1 ; a comment after a semicolon
xr1 c1 t vss rppd w=1u l=10u $ not a transistor
.ends cmp
.subckt butrel a b vss
xc a b n1 n2 tail vss cmp
.ends butrel
xdut top_a top_b 0 butrel $ the top instance
