* qpile: pulses during and after a run-down in charge mode (review of the charge-mode plan, T2).
* Three transients, each from its own operating point (alterparam and reset: one mismatch draw), so
* that no reference width carries another pulse's ion tail (a 200 fC tail 1.5 us on still adds
* about 2 fC to a 35 ns gate): 20 fC alone; 200 fC alone (it ends before the next pulse) and 20 fC
* 1 us after it; 200 fC and 20 fC 300 ns after it (inside the run-down: lost, never counted, the
* 200 fC code unchanged). Each starts in counting mode and MODE rises at 100 ns (the channel's
* charge-mode operating point fails at ss_cold, as in the qwidth bench); pulses from 2 us, once the
* stretcher's bias has settled. Start times as in
* measure/benches.py (qpile).
.include benches/stimulus.inc
.include cells/butrel.sp
.include benches/nodeset.inc
.param mode=0 tmode1=100n q1=20f t1=2u q2=0 t2=3u t3=10u t4=11u t5=12u t6=13u t7=14u t8=15u t9=16u
.param t10=17u t11=18u t12=19u
xdut inp indp vdd vss irefp ithpp ithnp hitp modep vdddp hitdp butrel
* HIT pin load
chit hitp vss 100f
.options method=gear reltol=1e-4
* steps of 0.4 ns at most, as the qwidth bench's (0.5 ns stopped at ff_cold there)
.control
set wr_vecnames
set wr_singlescale
save hitp
tran 0.1n 2.6u 0 0.4n
wrdata qpile_alone.txt v(hitp)
alterparam q1=200f
alterparam q2=20f
reset
save hitp
tran 0.1n 3.6u 0 0.4n
wrdata qpile_late.txt v(hitp)
alterparam t2=2.3u
reset
save hitp
tran 0.1n 3.2u 0 0.4n
wrdata qpile_near.txt v(hitp)
.endc
.end
