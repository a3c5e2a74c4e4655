* qmode: MODE turned over during the gate, during the run-down and at idle (review of the charge-mode
* plan, T1). Two transients, each from its own operating point in counting mode (alterparam and
* reset: one mismatch draw; the channel's charge-mode operating point fails at ss_cold, so MODE rises
* at 100 ns, as in the qwidth bench), with the same pulses: 200 fC at 2 us, 20 fC at 2.6 us (counting
* mode by then), 20 fC at 5.2 us (charge mode again, the bias settled).
*   qmode_gate.txt: MODE falls 25 ns after the 200 fC pulse (inside its 20 ns gate, after the fire)
*       and rises at 3.2 us (idle).
*   qmode_run.txt: MODE falls 200 ns after it (inside its run-down) and rises at 3.0 us (idle: a
*       charge left on the capacitor would come back here as a hit with no pulse).
* MODE falling at idle is each bench's own start-up path, not turned here. Pulse and turn times as in
* measure/benches.py (qmode).
.include benches/stimulus.inc
.include cells/butrel.sp
.include benches/nodeset.inc
.param mode=0 tmode1=100n tmode2=2025n tmode3=3.2u
.param q1=200f t1=2u q2=20f t2=2.6u q3=20f t3=5.2u t4=10u t5=11u t6=12u t7=13u t8=14u t9=15u
.param t10=16u t11=17u t12=18u
xdut inp indp vdd vss irefp ithpp ithnp hitp modep vdddp hitdp butrel
* HIT pin load
chit hitp vss 100f
.options method=gear reltol=1e-4
* steps of 0.4 ns at most, as the qwidth bench's (0.5 ns stopped at ff_cold there)
.control
set wr_vecnames
set wr_singlescale
save hitp modep
tran 0.1n 5.5u 0 0.4n
wrdata qmode_gate.txt v(hitp) v(modep)
alterparam tmode2=2200n
alterparam tmode3=3u
reset
save hitp modep
tran 0.1n 5.5u 0 0.4n
wrdata qmode_run.txt v(hitp) v(modep)
.endc
.end
