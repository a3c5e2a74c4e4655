* pulse20: gain and peaking time at the comparator input for a 20 fC pulse, and the fire time
.include benches/stimulus.inc
.include cells/butrel.sp
.include benches/nodeset.inc
.param q1=20f t1=100n
xdut inp indp vdd vss irefp ithpp ithnp hitp modep vdddp hitdp butrel
* HIT pin load
chit hitp vss 100f
.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
save xdut.cmp_p xdut.cmp_n hitp
tran 20p 400n 0 50p
let d = v(xdut.cmp_p) - v(xdut.cmp_n)
wrdata pulse20.txt d v(hitp)
.endc
.end
