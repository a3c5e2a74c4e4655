* loop: each preamp's loop gain by Tian's method at its feedback return (FBS, FBD), each with its
* own input network (the tube and 22 pF on IN; 7 pF on IND) and the
* diffstage, loaded by the shaper, as in butrel.sp; the other loop stays closed.
.include benches/stimulus.inc
xbias irefp vbn vbp vcp vcd vdd vss bias
xptat vbt vdd vss ptat
xrfs vdd vrs vss railfilt
xrfd vdd vrd vss railfilt
xpre inp indp sos sod fbs fbd pos pod vrs vrd vbn vbp vcp vdd vss dualpre
xdiff pos pod dp dn vbt vcd vdd vss diffstage
xshp dp dn shp shn vbt vcd vdd vss shaper
* the wire loads of butrel.sp on these nets
cw1 pos vss 20f
cw2 pod vss 20f
cw3 dp vss 20f
cw4 dn vss 20f
cw10 vbn vss 50f
cw11 vbp vdd 50f
cw12 vcd vss 50f
cw13 vbt vss 50f
* the breaks and the runs
.include benches/loop_breaks.inc
.end
