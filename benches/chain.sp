* chain: the main function. Isolated pulses 500 ns apart: 1.5, 2, 2.5, 3 and 3.5 fC (near the
* threshold: every fire they give counts in width_min_ns, none in fire_errors); 20 fC with a 2.5 fC
* pulse 30 ns after it (a near-threshold fire soon after the first fire's release); then the four
* judged pulses 1, 4, 20 and 120 fC (none, one, one, one fires). width_min_ns is the narrowest of
* every fire in the run.
.include benches/stimulus.inc
.include cells/butrel.sp
.include benches/nodeset.inc
.param q1=1.5f t1=100n q2=2f t2=600n q3=2.5f t3=1100n q4=3f t4=1600n q5=3.5f t5=2100n
.param q6=20f t6=2600n q7=2.5f t7=2630n q8=1f t8=3100n q9=4f t9=3600n q10=20f t10=4100n
.param q11=120f t11=4600n t12=5100n
xdut inp indp vdd vss irefp ithpp ithnp hitp modep vdddp hitdp butrel
* HIT pin load
chit hitp vss 100f
.options method=gear reltol=1e-4
* steps of 0.25 ns at most (the bench waits 500 ns between pulses): width_min_ns 8.183 against
* 8.163 ns with 0.1 ns steps, 188 s against 329 s (signoff sim chain, tt, on db3ccd1)
.control
set wr_vecnames
set wr_singlescale
save xdut.cmp_p xdut.cmp_n hitp
tran 0.1n 5100n 0 0.25n
let d = v(xdut.cmp_p) - v(xdut.cmp_n)
wrdata chain.txt d v(hitp)
.endc
.end
