* qmode: MODE turned over during the gate, during the run-down and at idle (review of the charge-mode
* plan, T1). MODE high from t = 0; 200 fC at 2 us with MODE falling 25 ns on (inside the gate);
* 20 fC at 2.6 us in counting mode; MODE rising at 3.2 us (idle); 200 fC at 5.5 us with MODE
* falling 200 ns on (inside its run-down); MODE rising at 6.5 us (idle: a charge left on the
* capacitor would come back here as a hit with no pulse); 20 fC at 8.7 us, in charge mode once the
* bias has settled again. Pulse and turn times as in measure/benches.py (qmode).
.include benches/stimulus.inc
.include cells/butrel.sp
.include benches/nodeset.inc
.param mode=1 tmode1=2025n tmode2=3200n tmode3=5700n tmode4=6500n
.param q1=200f t1=2u q2=20f t2=2.6u q3=200f t3=5.5u q4=20f t4=8.7u t5=10u t6=11u t7=12u t8=13u
.param t9=14u t10=15u t11=16u t12=17u
xdut inp indp vdd vss irefp ithpp ithnp hitp modep vdddp hitdp butrel
* HIT pin load
chit hitp vss 100f
.options method=gear reltol=1e-4
* steps of 0.5 ns at most (coarse through the run-downs)
.control
set wr_vecnames
set wr_singlescale
save hitp modep
tran 0.1n 9.3u 0 0.5n
wrdata qmode.txt v(hitp) v(modep)
.endc
.end
