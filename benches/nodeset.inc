* A defined start for the operating point of the whole channel (tool notes: a failed operating
* point silently becomes a transient one). Plain Newton and gmin stepping missed the operating point
* of some mismatch samples (doc/failures.md); these guesses, the preamps' levels at tt from
* benches/blocks/dualpre.sp, put the loops near their solution. They are starting guesses only:
* the operating point found is the circuit's own at each corner.
.nodeset v(inp)=0.78 v(indp)=0.78 v(xdut.sos)=0.79 v(xdut.sod)=0.79 v(xdut.pos)=1.58 v(xdut.pod)=1.58
.nodeset v(xdut.xpre.xs.c)=0.65 v(xdut.xpre.xd.c)=0.65 v(xdut.xpre.xs.l)=1.72 v(xdut.xpre.xd.l)=1.72
* the same two nodes by their names in dualpre's extraction (x1/n becomes x1_n); ngspice ignores,
* with a warning, the spelling that the run's netlist does not have
.nodeset v(xdut.xpre.xs_c)=0.65 v(xdut.xpre.xd_c)=0.65 v(xdut.xpre.xs_l)=1.72 v(xdut.xpre.xd_l)=1.72
* the stretcher's nodes that only off devices join in counting mode (its tail, pair and cascode
* between their switches; the run-down's and end comparator's tails): near VSS, as an op with
* gmin 1e-10 finds them (50 mV at most, ss_hot); without a guess the operating point of the
* restorer's loop bench failed at ss_hot (doc/failures.md)
.nodeset v(xdut.xstr.s1)=0 v(xdut.xstr.s2)=0 v(xdut.xstr.t1)=0 v(xdut.xstr.t2)=0 v(xdut.xstr.d1)=0
.nodeset v(xdut.xstr.d2)=0 v(xdut.xstr.rn0)=0 v(xdut.xstr.qs)=0 v(xdut.xstr.qt)=0 v(xdut.xstr.dm1)=0
