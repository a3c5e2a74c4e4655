* Tian's two injections at each preamp's SO-FB join, and the runs that record them, for
* measure.benches loop (measure/loop.py): included by benches/loop.sp (the channel) and
* benches/core/dualpre.sp (the drawn dual preamp). The deck names the nets sos, fbs, sod, fbd.
* Each loop is broken alone (the other stays closed), each by a voltage and a current injection;
* loop_signal.txt and loop_dummy.txt hold v_o, v_f (voltage injection) and i_x (current injection).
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
