* loop: each preamp's loop gain by Tian's method at its feedback return (FBS, FBD), each with its
* own input network (the tube and 22 pF on IN; 7 pF on IND), in the whole channel of butrel.sp with
* only the preamps' joins opened: POS and POD load into the diffstage and the stretcher's couplers,
* and every pin has its bench load; the other loop stays closed.
.include benches/stimulus.inc
xbias irefp vbn vbp vcp vcd vdd vss bias
xptat vbt vdd vss ptat
xrfs vdd vrs vss railfilt
xrfd vdd vrd vss railfilt
xpre inp indp sos sod fbs fbd pos pod vrs vrd vbn vbp vcp vdd vss dualpre
xdiff pos pod dp dn vbt vcd vdd vss diffstage
xshp dp dn shp shn vbt vcd vdd vss shaper
xblr shp shn cmp_p cmp_n vbn vbp vdd vss blr
xcmp cmp_p cmp_n ithpp ithnp fire vbn vbp vdd vss comp
xos fire hos vdd vss oneshot
xstr fire hos pos pod modei vbn vdd vss hitp stretch
xmode modep modei modeb vdd vss modein
xld hitp hitdp vdddp vss leveldown
* HIT pin load
chit hitp vss 100f
* the wire loads of butrel.sp
cw1 pos vss 20f
cw2 pod vss 20f
cw3 dp vss 20f
cw4 dn vss 20f
cw10 vbn vss 50f
cw11 vbp vdd 50f
cw12 vcd vss 50f
cw5 shp vss 20f
cw6 shn vss 20f
cw7 cmp_p vss 20f
cw8 cmp_n vss 20f
cw9 fire vss 20f
cw13 vbt vss 50f
cw14 hos vss 20f
* the breaks and the runs
.include benches/loop_breaks.inc
.end
