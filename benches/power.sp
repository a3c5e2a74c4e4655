* power: supply current times supply voltage at idle, from a transient (never from .op)
.include benches/stimulus.inc
.include cells/butrel.sp
.include benches/nodeset.inc
xdut inp indp vdd vss irefp ithpp ithnp hitp modep vdddp hitdp butrel
* HIT pin load
chit hitp vss 100f
.options method=gear reltol=1e-4
.control
save vsup#branch vsup0
tran 1n 300n 0 2n
meas tran isup avg vsup#branch from=100n to=300n
meas tran vsupply avg v(vsup0) from=100n to=300n
let power_mw = -isup * vsupply * 1e3
let idd_ma = -isup * 1e3
print power_mw idd_ma
.endc
.end
