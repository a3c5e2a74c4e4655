* double: a 4 fC pulse 30 ns after a 20 fC pulse fires again (refires counts HIT rises from the
* second pulse's start; first_fires those of the first)
.include benches/stimulus.inc
.include cells/butrel.sp
.include benches/nodeset.inc
.param q1=20f t1=100n q2=4f t2=130n
xdut inp indp vdd vss irefp ithpp ithnp hitp modep vdddp hitdp butrel
* HIT pin load
chit hitp vss 100f
.options method=gear reltol=1e-4
* steps of 0.1 ns at most (the row counts fires): the same counts as with 50 ps (tt, db3ccd1)
.control
set wr_vecnames
set wr_singlescale
save xdut.cmp_p xdut.cmp_n hitp
tran 20p 400n 0 0.1n
let d = v(xdut.cmp_p) - v(xdut.cmp_n)
wrdata double.txt d v(hitp)
.endc
.end
