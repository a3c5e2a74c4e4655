* double: a 4 fC pulse 30 ns after a 20 fC pulse fires again (refires counts HIT rises from the
* second pulse's start; first_fires those of the first)
.include benches/stimulus.inc
.include cells/butrel.sp
.include benches/nodeset.inc
.param q1=20f t1=100n q2=4f t2=130n
xdut inp indp vdd vss irefp ithpp ithnp hitp butrel
* HIT pin load
chit hitp vss 100f
.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
save xdut.cmp_p xdut.cmp_n hitp
tran 20p 400n 0 50p
let d = v(xdut.cmp_p) - v(xdut.cmp_n)
wrdata double.txt d v(hitp)
.endc
.end
