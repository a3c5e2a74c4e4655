* ptat_loop: the PTAT cell's loop by Tian's method (review of the core, E4), in the whole channel
* (VBT loaded by diffstage and shaper as in butrel.sp): XP1's gate moved from D to its own net in
* benches/loop_cells.inc and joined to D again through the break. The loop (D -> XP1 -> G -> XNA,
* XNB -> D) is positive feedback, stable while its gain is under 1; ptat_loop.txt holds v_o (D),
* v_f (XP1's gate) and i_x for measure.benches ptat_loop (measure/loop.py).
.include benches/stimulus.inc
.include benches/loop_cells.inc
.include benches/nodeset.inc
* a loop opened: the few starting guesses (with the channel's levels the operating point at ff_hot
* was lost, CI on c47afa5)
.param opguess=0
xdut inp indp vdd vss irefp ithpp ithnp hitp modep vdddp hitdp ptd ptdb butrel_ptatloop
* HIT pin load
chit hitp vss 100f
* the break: v_f = v_o + v_z
vz ptdb ptd dc 0 ac 1
iz 0 ptd dc 0 ac 0
.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
op
let ibranch_ua = abs(@n.xdut.xptat.xp2.nsg13_hv_pmos[ids]) * 1e6
let vbt = v(xdut.vbt)
print ibranch_ua vbt
save ptd ptdb vz#branch
ac dec 20 1 10g
alter @vz[acmag] = 0
alter @iz[acmag] = 1
ac dec 20 1 10g
let vo_re = real(ac1.v(ptd))
let vo_im = imag(ac1.v(ptd))
let vf_re = real(ac1.v(ptdb))
let vf_im = imag(ac1.v(ptdb))
let ix_re = real(-i(vz))
let ix_im = imag(-i(vz))
wrdata ptat_loop.txt vo_re vo_im vf_re vf_im ix_re ix_im
.endc
.end
