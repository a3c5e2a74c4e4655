* blr_cmloop: the restorer's common-mode loop by Tian's method (review of the core, E4), in the
* whole channel with the comparator and one-shot as its load: the CM pair's gates (XC1 on OUTP, XC2
* on OUTN) moved to their own nets in benches/loop_cells.inc, and each joined again to its output
* through a break of its own. Both breaks are driven alike, so they open the common-mode loop only;
* the sense pair, the dummy pair and the comparator stay on the outputs, and every other loop stays
* closed. blr_cmloop.txt holds the two sides' means of v_o, v_f (voltage injection) and i_x
* (current injection) for measure.benches blr_cmloop (measure/loop.py).
.include benches/stimulus.inc
.include benches/loop_cells.inc
.include benches/nodeset.inc
* a loop opened: the few starting guesses (with the channel's levels the operating point at ff_hot
* was lost, CI on c47afa5)
.param opguess=0
xdut inp indp vdd vss irefp ithpp ithnp hitp modep vdddp hitdp cmo_p cmo_n cmg_p cmg_n butrel_cmloop
* HIT pin load
chit hitp vss 100f
* the breaks: v_f = v_o + v_z on each side
vzp cmg_p cmo_p dc 0 ac 1
vzn cmg_n cmo_n dc 0 ac 1
izp 0 cmo_p dc 0 ac 0
izn 0 cmo_n dc 0 ac 0
.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
* the restorer at baseline: I_A (the sense pair's OUTN side, into XPD), the CM copies into T (XPRS)
* and out of B (XNCS), and the bridge current into T
op
let ia = @n.xdut.xblr.xpd.nsg13_hv_pmos[ids]
let icmt = @n.xdut.xblr.xprs.nsg13_hv_pmos[ids]
let icmb = @n.xdut.xblr.xncs.nsg13_hv_nmos[ids]
let ibr = @n.xdut.xblr.xps.nsg13_hv_pmos[ids] + icmt
let ia_ua = abs(ia) * 1e6
let icm_t_ua = abs(icmt) * 1e6
let icm_b_ua = abs(icmb) * 1e6
let ibridge_ua = abs(ibr) * 1e6
let vout_cm = (v(cmo_p) + v(cmo_n)) / 2
let vref_cm = v(xdut.xblr.vrc)
print ia_ua icm_t_ua icm_b_ua ibridge_ua vout_cm vref_cm
save cmo_p cmo_n cmg_p cmg_n vzp#branch vzn#branch
ac dec 20 1 10g
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
ac dec 20 1 10g
let vo = (ac1.v(cmo_p) + ac1.v(cmo_n)) / 2
let vf = (ac1.v(cmg_p) + ac1.v(cmg_n)) / 2
let ix = -(i(vzp) + i(vzn)) / 2
let vo_re = real(vo)
let vo_im = imag(vo)
let vf_re = real(vf)
let vf_im = imag(vf)
let ix_re = real(ix)
let ix_im = imag(ix)
wrdata blr_cmloop.txt vo_re vo_im vf_re vf_im ix_re ix_im
.endc
.end
