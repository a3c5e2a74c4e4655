stimulus charge: the tube of benches/stimulus.inc alone, its current written out for integration
* Written for tests/test_stimulus.py, which puts the project's root for @ROOT@. The tube's network
* ends in 1 kOhm at IN and 1 MOhm across the tube so that its nodes have a DC path; the charge is
* read from the tube's own current, so these loads do not enter the figure.
.param vdd=3.3 vddd=1.2
.include @ROOT@/benches/stimulus.inc
.param q1=2f t1=100n q2=20f t2=600n
rload inp vss 1k
rdc tube vss 1meg
.options reltol=1e-6
.control
save @btube[i]
tran 5p 620n 0 5p
wrdata tube.txt @btube[i]
.endc
.end
