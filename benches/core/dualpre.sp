* dualpre on its own: phase margin of each preamp loop, by Tian's method at its feedback return
* Each loop with its own input network (the tube with 10 pF and 24 Ohm and 12 pF on IN; 7 pF on
* IND), both rails from their railfilt, the bias and ptat cells, and the diffstage with the shaper
* as the load on POS and POD. The breaks at each SO-FB join (made in butrel.sp) and the runs are
* the channel's loop bench's (benches/loop_breaks.inc), and so is the post (measure.benches loop):
* it prints pm_signal_deg, pm_dummy_deg and the smaller, pm_min_deg (specification section 4: at
* least 50), at the first unity crossing, and the least |1 + T| of each loop.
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
* starting guesses for the operating point only (the levels of benches/nodeset.inc)
.nodeset v(inp)=0.78 v(indp)=0.78 v(sos)=0.79 v(sod)=0.79 v(pos)=1.58 v(pod)=1.58
* the breaks and the runs
.include benches/loop_breaks.inc
.end
