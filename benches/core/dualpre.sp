* dualpre on its own: phase margin of each preamp loop, by Tian's method at its feedback return
* Each loop with its own input network (the tube with 10 pF and 24 Ohm and 12 pF on IN; 7 pF on
* IND), both rails from their railfilt, the bias and ptat cells, and the diffstage with the shaper
* as the load on POS and POD. The break at each SO-FB join (made in butrel.sp): a series voltage
* source from SO to FB and a shunt current source into SO, both zero at DC, so the operating point
* is the closed loops' one. With 1 A pushed into SO, i(vz) is the part that goes on through the
* break into FB and 1 - i(vz) the part into the amplifier's output: T_i = -(1 - i(vz)) / i(vz),
* as in measure/loop.py. (Until 2026-12-22 the current went into FB with the formula of an injection
* at SO: 14 to 38 deg under the channel's loop bench; docs/failures.md.) Each loop is broken
* alone, the other closed. Prints pm_signal, pm_dummy and the smaller, pm_min, in degrees
* (specification section 4: at least 50), at the first unity crossing.
.include benches/stimulus.inc
.include cells/bias.sp
.include cells/shaper.sp
.include cells/ptat.sp
xbias irefp vbn vbp vcp vcd vdd vss bias
xptat vbt vdd vss ptat
xrfs vdd vrs vss railfilt
xrfd vdd vrd vss railfilt
xdut inp indp sos sod fbs fbd pos pod vrs vrd vbn vbp vcp vdd vss dualpre
* diffstage and shaper biased from the PTAT line, as butrel.sp does
xdiff pos pod dp dn vbt vcd vdd vss diffstage
xshp dp dn shp shn vbt vcd vdd vss shaper
vzs sos fbs dc 0 ac 0
izs vss sos dc 0 ac 0
vzd sod fbd dc 0 ac 0
izd vss sod dc 0 ac 0
.options method=gear reltol=1e-4
* starting guesses for the operating point only (the levels of benches/nodeset.inc)
.nodeset v(inp)=0.78 v(indp)=0.78 v(sos)=0.79 v(sod)=0.79 v(pos)=1.58 v(pod)=1.58
.control
* one loop broken at a time (the other stays closed), each by its own two runs
alter vzs acmag=1
ac dec 40 100k 10g
alter vzs acmag=0
alter izs acmag=1
ac dec 40 100k 10g
alter izs acmag=0
alter vzd acmag=1
ac dec 40 100k 10g
alter vzd acmag=0
alter izd acmag=1
ac dec 40 100k 10g
let tvs = -ac1.v(sos)/ac1.v(fbs)
let tis = -(1 - ac2.i(vzs))/ac2.i(vzs)
let ts = (tvs*tis-1)/(tvs+tis+2)
let tvd = -ac3.v(sod)/ac3.v(fbd)
let tid = -(1 - ac4.i(vzd))/ac4.i(vzd)
let td = (tvd*tid-1)/(tvd+tid+2)
let mags = db(ts)
let phs = 180/pi*cph(ts)
let magd = db(td)
let phd = 180/pi*cph(td)
meas ac phc_s find phs when mags=0
meas ac phc_d find phd when magd=0
* the continuous phase can start a turn away from the principal branch (ff_cold gave 433 deg for 73):
* each margin is taken back into -180 .. 180 deg
let pm_signal = 180+phc_s - 360*floor((360+phc_s)/360)
let pm_dummy = 180+phc_d - 360*floor((360+phc_d)/360)
let pm_min = min(pm_signal, pm_dummy)
print pm_signal pm_dummy pm_min
.endc
.end
