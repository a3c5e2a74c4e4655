* dualpre on its own: phase margin of each preamp loop, by Tian's method at its feedback return
* Each loop with its own input network (the tube with 10 pF and 24 Ohm and 12 pF on IN; 7 pF on
* IND), both rails from their railfilt, the bias cell fed from IREF, and the diffstage with the shaper
* as the load on POS and POD. The break at each SO-FB join (made in butrel.sp): a series voltage
* source and a shunt current source into FB, both zero at DC, so the operating point is the closed
* loops' one. Prints
* pm_signal, pm_dummy and the smaller, pm_min, in degrees (specification section 4: at least 50).
.include benches/stimulus.inc
.include cells/bias.sp
.include cells/shaper.sp
xbias irefp vbn vbp vcp vcd vdd vss bias
xrfs vdd vrs vss railfilt
xrfd vdd vrd vss railfilt
xdut inp indp sos sod fbs fbd pos pod vrs vrd vbn vbp vcp vdd vss dualpre
xdiff pos pod dp dn vbn vcd vdd vss diffstage
xshp dp dn shp shn vbn vcd vdd vss shaper
vzs sos fbs dc 0 ac 0
izs vss fbs dc 0 ac 0
vzd sod fbd dc 0 ac 0
izd vss fbd dc 0 ac 0
.options method=gear reltol=1e-4
* starting guesses for the operating point only (the levels of benches/nodeset.inc)
.nodeset v(inp)=0.78 v(indp)=0.78 v(sos)=0.79 v(sod)=0.79 v(pos)=1.58 v(pod)=1.58
.control
alter vzs acmag=1
alter vzd acmag=1
ac dec 40 100k 10g
alter vzs acmag=0
alter vzd acmag=0
alter izs acmag=1
alter izd acmag=1
ac dec 40 100k 10g
let tvs = -ac1.v(sos)/ac1.v(fbs)
let tis = -ac2.i(vzs)/(ac2.i(vzs)+1)
let ts = (tvs*tis-1)/(tvs+tis+2)
let tvd = -ac1.v(sod)/ac1.v(fbd)
let tid = -ac2.i(vzd)/(ac2.i(vzd)+1)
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
