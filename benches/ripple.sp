* ripple: a 50 mVpp, 25 MHz square with 1 ns edges on the supply source (against bench ground) for
* 400 ns from 300 ns, then the same square on the ground source from 850 ns to 1250 ns; a 2 fC pulse
* at 100 ns gives the gain. Each square swings +-25 mV about its pin's nominal level: the pins start
* at nominal (the operating point every other bench finds), and a centring step of -25 mV over 20 ns
* comes 150 ns before each square (benches/stimulus.inc; at 700 ns the supply's step back up and the
* ground's step down come together). For each square: the false hits and the peak disturbance at the
* comparator input over that gain, each from 20 ns after its start to its end, from the baseline of
* the 50 ns before it, 80 ns after the step's edge (the step's own disturbance, under 1.2 mV at
* ff_hot, has settled to 0.02 mV by then). One transient holds both squares, so both see one
* operating point and one mismatch draw.
.include benches/stimulus.inc
.include cells/butrel.sp
.include benches/nodeset.inc
.param q1=2f t1=100n ripvdd=50m tripple=300n nripvdd=10 ripvss=50m trippless=850n nripvss=10
xdut inp indp vdd vss irefp ithpp ithnp hitp modep vdddp hitdp butrel
* HIT pin load
chit hitp vss 100f
.options method=gear reltol=1e-4 rshunt=1e10
* 10 GOhm from every node to ground (0.33 nA at 3.3 V, under a thousandth of the least bias current,
* 0.82 uA): the nodes that only off devices join (the stretcher's and logic's stacks in counting
* mode) get a level, where leakage alone put them 1.3 V apart between ss_cold and ss_hot; with it and
* benches/nodeset.inc every mismatch sample found its operating point (doc/failures.md)
* steps of 0.25 ns at most: ss_hot's worst sample 0.2064 fC against 0.207 with 0.1 ns steps, nominal
* 0.0577 / 0.0498 fC against 0.0568 / 0.0484 (signoff sim ripple, ss_hot, after the merge of 52c3a4c), 41 s a run
.control
set wr_vecnames
set wr_singlescale
save xdut.cmp_p xdut.cmp_n hitp
tran 50p 1260n 0 0.25n
let d = v(xdut.cmp_p) - v(xdut.cmp_n)
wrdata ripple.txt d v(hitp)
.endc
.end
