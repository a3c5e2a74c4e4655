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
* the breaks: v_f = v_o + v_z
vzs fbs sos dc 0 ac 1
izs 0 sos dc 0 ac 0
vzd fbd sod dc 0 ac 0
izd 0 sod dc 0 ac 0
.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
ac dec 40 100k 20g
alter @vzs[acmag] = 0
alter @izs[acmag] = 1
ac dec 40 100k 20g
let vo_re = real(ac1.v(sos))
let vo_im = imag(ac1.v(sos))
let vf_re = real(ac1.v(fbs))
let vf_im = imag(ac1.v(fbs))
let ix_re = real(-i(vzs))
let ix_im = imag(-i(vzs))
wrdata loop_signal.txt vo_re vo_im vf_re vf_im ix_re ix_im
alter @izs[acmag] = 0
alter @vzd[acmag] = 1
ac dec 40 100k 20g
alter @vzd[acmag] = 0
alter @izd[acmag] = 1
ac dec 40 100k 20g
let vo_re = real(ac3.v(sod))
let vo_im = imag(ac3.v(sod))
let vf_re = real(ac3.v(fbd))
let vf_im = imag(ac3.v(fbd))
let ix_re = real(-i(vzd))
let ix_im = imag(-i(vzd))
wrdata loop_dummy.txt vo_re vo_im vf_re vf_im ix_re ix_im
.endc
.end
