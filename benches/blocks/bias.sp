* bias block bench: levels, unit currents and start-up from a slow supply ramp
* Run: python3 benches/blocks/run.py bias --corner CORNER. Run 1: VDD ramps 0 to {vdd} in 100 us
* with IREF rising alongside (20 uA into the pin from 1 MOhm || 1 pF), levels read at 149 us.
* Run 2: the same ramp with IREF held off until 150 us, so the tree is off while the supply is up:
* the start-up branch must conduct then, and stop once IREF is there.
* Loads: one unit sink on VBN and one unit source on VBP, through ammeters to fixed drain voltages.
* The ptat cell (VBT, the pairs' PTAT line) runs beside bias on the same supply ramp, with its own
* start-up and a unit sink on VBT; it needs no IREF.
.param tir=0
.option method=gear reltol=1e-4
vsup vsp 0 pwl(0 0 100u {vdd})
rsup vsp VDD 1
vgnd vgp 0 0
rgnd vgp VSS 1
iref 0 IREF pwl(0 0 {tir} 0 {tir+100u} 20u)
rref IREF 0 1meg
cref IREF 0 1p
xbias IREF VBN VBP VCP VCD VDD VSS bias
xptat VBT VDD VSS ptat
* unit sink: drain held at 1 V; unit source: drain held at 1.5 V
xmn dn VBN VSS VSS sg13_hv_nmos w=2u l=2u
vmn dn 0 1
xmp dp VBP VDD VDD sg13_hv_pmos w=8u l=2u
vmp dp 0 1.5
* unit sink on the PTAT line VBT, drain held at 1 V
xmt dt VBT VSS VSS sg13_hv_nmos w=2u l=2u
vmt dt 0 1
.control
save all @n.xbias.xms3.nsg13_hv_nmos[ids] @n.xptat.xs3.nsg13_hv_nmos[ids]
tran 10n 150u 0 50n
meas tran m_vbn find v(VBN) at=149u
meas tran m_vdd find v(VDD) at=149u
meas tran m_vbp find v(VBP) at=149u
meas tran m_vcp find v(VCP) at=149u
meas tran m_vcd find v(VCD) at=149u
meas tran m_iref find v(IREF) at=149u
meas tran i_unit_n find i(vmn) at=149u
meas tran i_unit_p find i(vmp) at=149u
meas tran i_unit_t find i(vmt) at=149u
meas tran m_vbt find v(VBT) at=149u
meas tran i_sut_end find @n.xptat.xs3.nsg13_hv_nmos[ids] at=149u
meas tran i_sut_max max @n.xptat.xs3.nsg13_hv_nmos[ids] from=0 to=150u
meas tran t_vbt_up when v(VBT)=0.5 rise=1
meas tran i_sup find i(vsup) at=149u
meas tran i_su_end find @n.xbias.xms3.nsg13_hv_nmos[ids] at=149u
meas tran i_su_max max @n.xbias.xms3.nsg13_hv_nmos[ids] from=0 to=150u
meas tran vcp_max max v(VCP) from=0 to=150u
meas tran vcd_max max v(VCD) from=0 to=150u
let vsg = m_vdd-m_vbp
let iun = -i_unit_n*1e6
let iup = i_unit_p*1e6
let iut = -i_unit_t*1e6
let isut = i_sut_end*1e6
let isutm = i_sut_max*1e6
let tvbt = t_vbt_up*1e6
let ibias = (-i_sup - i_unit_p)*1e6
let iref_net = 20-m_iref
let isu1 = i_su_max*1e6
let isu2 = i_su_end*1e6
set r_lev = "VBN $&m_vbn, VDD-VBP $&vsg, VCP $&m_vcp (max during ramp $&vcp_max), VCD $&m_vcd (max during ramp $&vcd_max)"
set r_cur = "unit sink $&iun uA, unit source $&iup uA, net IREF $&iref_net uA, bias and ptat cells from VDD $&ibias uA"
set r_ptat = "ptat cell: unit sink on VBT $&iut uA, VBT $&m_vbt (up through 0.5 V at $&tvbt us); its start-up largest $&isutm uA, at the end $&isut uA"
set r_su1 = "start-up branch with IREF present: largest $&isu1 uA, at the end $&isu2 uA"
alterparam tir=150u
reset
save all @n.xbias.xms3.nsg13_hv_nmos[ids]
tran 10n 300u 0 50n
meas tran s_vbn_off find v(VBN) at=140u
meas tran s_vcp_off find v(VCP) at=140u
meas tran s_i_on find @n.xbias.xms3.nsg13_hv_nmos[ids] at=140u
meas tran s_i_end find @n.xbias.xms3.nsg13_hv_nmos[ids] at=299u
meas tran s_vbn_end find v(VBN) at=299u
meas tran s_vcp_end find v(VCP) at=299u
let ion = s_i_on*1e6
let iend = s_i_end*1e6
set r_su2 = "IREF off until 150 us: at 140 us start-up $&ion uA, VBN $&s_vbn_off, VCP $&s_vcp_off; at 299 us start-up $&iend uA, VBN $&s_vbn_end, VCP $&s_vcp_end"
echo
echo "==== bias block bench summary (V, uA)"
echo "levels: $r_lev"
echo "currents: $r_cur"
echo "$r_ptat"
echo "$r_su1"
echo "$r_su2"
.endc
.end
