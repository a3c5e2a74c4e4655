* qpower: power at idle in charge mode, from a transient (never from .op), read once the
* stretcher's bias has settled (2.5 to 3 us; MODE rises at 100 ns, as in the qwidth bench: the
* charge-mode operating point fails at ss_cold): the supply pin, and the VDDD pin and the MODE driver
* (the pull-down's current), which counting mode's power bench leaves out
.include benches/stimulus.inc
.include cells/butrel.sp
.include benches/nodeset.inc
.param mode=0 tmode1=100n
xdut inp indp vdd vss irefp ithpp ithnp hitp modep vdddp hitdp butrel
* HIT pin load
chit hitp vss 100f
.options method=gear reltol=1e-4
.control
save vsup#branch vsup0 vddds#branch vdddb bmode#branch modes
tran 1n 3u 0 2n
meas tran isup avg vsup#branch from=2.5u to=3u
meas tran vsupply avg v(vsup0) from=2.5u to=3u
meas tran iddd avg vddds#branch from=2.5u to=3u
meas tran vdigital avg v(vdddb) from=2.5u to=3u
meas tran imode avg bmode#branch from=2.5u to=3u
meas tran vmode avg v(modes) from=2.5u to=3u
let vdd_mw = -isup * vsupply * 1e3
let vddd_uw = -iddd * vdigital * 1e6
let mode_uw = -imode * vmode * 1e6
let power_mw = vdd_mw + (vddd_uw + mode_uw) * 1e-3
let idd_ma = -isup * 1e3
print power_mw vdd_mw vddd_uw mode_uw idd_ma
.endc
.end
