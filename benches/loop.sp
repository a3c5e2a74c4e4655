* loop: each preamp's loop gain by Tian's method at its feedback return (FBS, FBD), each with its
* own input network (the tube and 22 pF on IN; 7 pF on IND), in the whole channel of butrel.sp with
* only the preamps' joins opened (butrel_preloop, benches/loop_cells.inc): POS and POD load into the
* diffstage and the stretcher's couplers, and every pin has its bench load; the other loop stays
* closed.
.include benches/stimulus.inc
.include benches/loop_cells.inc
xdut inp indp vdd vss irefp ithpp ithnp hitp modep vdddp hitdp sos sod fbs fbd butrel_preloop
* HIT pin load
chit hitp vss 100f
* the breaks and the runs
.include benches/loop_breaks.inc
.end
