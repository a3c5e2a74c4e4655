* dualpre block bench: both preamps with their rails, bias, tube and dummy loads
* Run: python3 benches/blocks/run.py dualpre --corner CORNER (run.py puts the kit's corner models
* and every cell of cells/ after this title line). Prints a summary at the end: loop phase margins
* (Tian's method at the SOS-FBS and SOD-FBD joins, each loop with its own input network and the
* 0.3 pF diffstage load; the loop bench of the row loads them with the diffstage and shaper), Ic of
* each preamp (its eight input npn13G2), the rail currents (railfilt's resistor and dualpre's bypass
* from VDD), DC levels, VCE of the input npn13G2, the load source XMp's and the bypass XMby's
* source-drain voltage and saturation voltage, and peak, area (first 8 ns) and 10-90 % rise of SOS
* and POS for 2 fC and 20 fC tube pulses; for 120 fC the least VSD of XMp and XMby during the pulse
* (review of the first cut, C4). Idle values are read from the transient at 45 ns, not from .op.
.param qin=2f
* tube current scale: i(t) = A/(t - t0 + 1 ns), rising linearly over the first 0.2 ns, with the first
* 8 ns carrying Q as in benches/stimulus.inc: A = Q / (ln 7.5 + 1 - 5 ln 1.2) = Q / 2.10329; the PWL
* below is (1 ns)/(t - t0 + 1 ns)
.param gq={qin/(2.10329*1n)}
.option method=gear reltol=1e-4
* supply and ground pins, each through 1 Ohm from bench sources on bench ground
vsup vsp 0 {vdd}
rsup vsp VDD 1
vgnd vgp 0 0
rgnd vgp VSS 1
* reference: 20 uA into IREF from a source of 1 MOhm || 1 pF
iref 0 IREF 20u
rref IREF 0 1meg
cref IREF 0 1p
* bias cell, with an ammeter on its supply
vmb VDD VDDB 0
xbias IREF VBN VBP VCP VCD VDDB VSS bias
* the two filtered rails, with ammeters for the rail currents
vmrs VDD VDDS 0
vmrd VDD VDDD 0
xrs VDDS VRS VSS railfilt
xrd VDDD VRD VSS railfilt
* dualpre's own VDD (its rail bypasses), with an ammeter
vmdp VDD VDDP 0
xdut IN IND SOS SOD FBS FBD POS POD VRS VRD VBN VBP VCP VDDP VSS dualpre
* loop joins SOS-FBS and SOD-FBD (made in butrel.sp), here each through a Tian probe: a series
* voltage source and a shunt current source, both zero in the transient
vps SOS FBS dc 0 ac 0
ips VSS FBS dc 0 ac 0
vpd SOD FBD dc 0 ac 0
ipd VSS FBD dc 0 ac 0
* tube on IN: current leaving IN through 24 Ohm, 10 pF across the tube, 12 pF from IN to VSS;
* t0 = 50 ns, rising over 0.2 ns, 200 points to t0 + 400 ns
vshp shp VSS pwl(
+ 0.0000n 0 50.0000n 0 50.2000n 0.833333 50.2079n 0.827905 50.2160n 0.822338 50.2245n 0.816631
+ 50.2334n 0.810783 50.2426n 0.804793 50.2521n 0.79866 50.2620n 0.792384 50.2723n 0.785965 50.2830n 0.779403
+ 50.2942n 0.772697 50.3057n 0.76585 50.3178n 0.75886 50.3303n 0.751729 50.3433n 0.744458 50.3568n 0.737049
+ 50.3708n 0.729504 50.3854n 0.721823 50.4005n 0.71401 50.4163n 0.706067 50.4327n 0.697996 50.4497n 0.689801
+ 50.4674n 0.681485 50.4858n 0.673052 50.5049n 0.664506 50.5247n 0.65585 50.5454n 0.64709 50.5668n 0.63823
+ 50.5891n 0.629275 50.6123n 0.62023 50.6364n 0.6111 50.6614n 0.601893 50.6874n 0.592612 50.7145n 0.583265
+ 50.7426n 0.573857 50.7718n 0.564396 50.8022n 0.554888 50.8337n 0.545339 50.8665n 0.535757 50.9006n 0.526149
+ 50.9360n 0.516521 50.9729n 0.506881 51.0111n 0.497235 51.0509n 0.487592 51.0922n 0.477958 51.1352n 0.46834
+ 51.1799n 0.458746 51.2263n 0.449182 51.2745n 0.439656 51.3246n 0.430174 51.3767n 0.420743 51.4309n 0.411369
+ 51.4872n 0.402059 51.5457n 0.39282 51.6065n 0.383656 51.6697n 0.374575 51.7354n 0.36558 51.8036n 0.356679
+ 51.8746n 0.347875 51.9483n 0.339175 52.0250n 0.330581 52.1046n 0.322099 52.1874n 0.313733 52.2735n 0.305486
+ 52.3629n 0.297362 52.4559n 0.289364 52.5525n 0.281495 52.6529n 0.273758 52.7572n 0.266154 52.8657n 0.258686
+ 52.9784n 0.251357 53.0956n 0.244166 53.2173n 0.237116 53.3439n 0.230207 53.4754n 0.223441 53.6122n 0.216818
+ 53.7543n 0.210338 53.9019n 0.204001 54.0554n 0.197807 54.2150n 0.191756 54.3808n 0.185847 54.5531n 0.18008
+ 54.7322n 0.174453 54.9183n 0.168966 55.1118n 0.163617 55.3129n 0.158406 55.5219n 0.153329 55.7391n 0.148387
+ 55.9649n 0.143577 56.1995n 0.138898 56.4434n 0.134347 56.6969n 0.129923 56.9603n 0.125623 57.2341n 0.121446
+ 57.5187n 0.117389 57.8144n 0.11345 58.1218n 0.109627 58.4413n 0.105917 58.7734n 0.102319 59.1185n 0.0988289
+ 59.4772n 0.0954454 59.8500n 0.0921659 60.2375n 0.088988 60.6402n 0.0859093 61.0587n 0.0829274 61.4938n 0.0800399
+ 61.9459n 0.0772446 62.4158n 0.0745389 62.9042n 0.0719206 63.4118n 0.0693874 63.9394n 0.066937 64.4878n 0.0645671
+ 65.0577n 0.0622755 65.6500n 0.0600601 66.2656n 0.0579186 66.9055n 0.0558489 67.5705n 0.0538489 68.2617n 0.0519166
+ 68.9800n 0.05005 69.7266n 0.0482471 70.5026n 0.0465059 71.3092n 0.0448247 72.1474n 0.0432014 73.0186n 0.0416344
+ 73.9241n 0.0401218 74.8652n 0.038662 75.8433n 0.0372532 76.8599n 0.0358938 77.9165n 0.0345823 79.0147n 0.033317
+ 80.1561n 0.0320965 81.3423n 0.0309192 82.5752n 0.0297839 83.8567n 0.0286889 85.1885n 0.0276331 86.5727n 0.0266151
+ 88.0114n 0.0256335 89.5066n 0.0246873 91.0607n 0.0237751 92.6759n 0.0228959 94.3547n 0.0220484 96.0995n 0.0212317
+ 97.9129n 0.0204445 99.7977n 0.0196859 101.7566n 0.018955 103.7925n 0.0182507 105.9086n 0.017572 108.1079n 0.0169182
+ 110.3937n 0.0162883 112.7694n 0.0156815 115.2386n 0.0150969 117.8049n 0.0145338 120.4722n 0.0139915 123.2443n 0.013469
+ 126.1256n 0.0129659 129.1201n 0.0124813 132.2325n 0.0120145 135.4673n 0.0115651 138.8294n 0.0111322 142.3237n 0.0107154
+ 145.9554n 0.010314 149.7301n 0.00992752 153.6532n 0.00955537 157.7306n 0.00919704 161.9684n 0.00885203 166.3730n 0.00851985
+ 170.9508n 0.00820003 175.7086n 0.00789212 180.6537n 0.00759569 185.7932n 0.0073103 191.1349n 0.00703557 196.6868n 0.00677109
+ 202.4571n 0.00651648 208.4543n 0.00627139 214.6875n 0.00603546 221.1658n 0.00580835 227.8990n 0.00558975 234.8971n 0.00537932
+ 242.1704n 0.00517678 249.7299n 0.00498182 257.5867n 0.00479417 265.7526n 0.00461355 274.2397n 0.00443971 283.0607n 0.0042724
+ 292.2287n 0.00411136 301.7573n 0.00395636 311.6607n 0.00380719 321.9537n 0.00366362 332.6516n 0.00352545 343.7704n 0.00339247
+ 355.3265n 0.00326449 367.3372n 0.00314132 379.8204n 0.00302279 392.7946n 0.00290871 406.2792n 0.00279893 420.2943n 0.00269328
+ 434.8606n 0.00259161 450.0000n 0.00249377
+ )
gtube TB VSS shp VSS {gq}
ctube TB VSS 10p
rtube TB IN 24
cin IN VSS 12p
* dummy input: 7 pF to VSS (dualpre adds 15 pF on chip)
cind IND VSS 7p
* diffstage input load on each level-shifted output
cpos POS VSS 0.3p
cpod POD VSS 0.3p
.control
save all @q.xdut.xs.xqa1.qnpn13g2[ic] @q.xdut.xs.xqa2.qnpn13g2[ic] @q.xdut.xs.xqa3.qnpn13g2[ic] @q.xdut.xs.xqa4.qnpn13g2[ic] @q.xdut.xs.xqb1.qnpn13g2[ic] @q.xdut.xs.xqb2.qnpn13g2[ic] @q.xdut.xs.xqb3.qnpn13g2[ic] @q.xdut.xs.xqb4.qnpn13g2[ic] @q.xdut.xd.xqa1.qnpn13g2[ic] @q.xdut.xd.xqa2.qnpn13g2[ic] @q.xdut.xd.xqa3.qnpn13g2[ic] @q.xdut.xd.xqa4.qnpn13g2[ic] @q.xdut.xd.xqb1.qnpn13g2[ic] @q.xdut.xd.xqb2.qnpn13g2[ic] @q.xdut.xd.xqb3.qnpn13g2[ic] @q.xdut.xd.xqb4.qnpn13g2[ic]
* ---- loop gain, Tian's method (Middlebrook's double injection): voltage run, then current run
op
let vdss_p = @n.xdut.xs.xmp.nsg13_hv_pmos[vdss]
let vdss_b = @n.xdut.xs.xmby.nsg13_hv_pmos[vdss]
set r_sat = "saturation voltage (from .op) of XMp $&vdss_p V, of XMby $&vdss_b V"
alter vps acmag=1
alter vpd acmag=1
ac dec 40 10k 10g
alter vps acmag=0
alter vpd acmag=0
alter ips acmag=1
alter ipd acmag=1
ac dec 40 10k 10g
let tvs = -ac1.v(SOS)/ac1.v(FBS)
let tis = -ac2.i(vps)/(ac2.i(vps)+1)
let ts = (tvs*tis-1)/(tvs+tis+2)
let tvd = -ac1.v(SOD)/ac1.v(FBD)
let tid = -ac2.i(vpd)/(ac2.i(vpd)+1)
let td = (tvd*tid-1)/(tvd+tid+2)
let mags = db(ts)
let phs = 180/pi*cph(ts)
let magd = db(td)
let phd = 180/pi*cph(td)
meas ac loopdc_s_db find mags at=10k
meas ac fc_s when mags=0
meas ac phc_s find phs when mags=0
meas ac loopdc_d_db find magd at=10k
meas ac fc_d when magd=0
meas ac phc_d find phd when magd=0
let pm_s = 180+phc_s
let pm_d = 180+phc_d
let fcs_mhz = fc_s/1e6
let fcd_mhz = fc_d/1e6
set r_pm = "signal $&pm_s deg at $&fcs_mhz MHz (DC loop gain $&loopdc_s_db dB); dummy $&pm_d deg at $&fcd_mhz MHz (DC loop gain $&loopdc_d_db dB)"
* ---- 2 fC pulse at 50 ns; idle values at 45 ns
tran 20p 250n 0 50p
meas tran ic_s_a1 find @q.xdut.xs.xqa1.qnpn13g2[ic] at=45n
meas tran ic_s_a2 find @q.xdut.xs.xqa2.qnpn13g2[ic] at=45n
meas tran ic_s_a3 find @q.xdut.xs.xqa3.qnpn13g2[ic] at=45n
meas tran ic_s_a4 find @q.xdut.xs.xqa4.qnpn13g2[ic] at=45n
meas tran ic_s_b1 find @q.xdut.xs.xqb1.qnpn13g2[ic] at=45n
meas tran ic_s_b2 find @q.xdut.xs.xqb2.qnpn13g2[ic] at=45n
meas tran ic_s_b3 find @q.xdut.xs.xqb3.qnpn13g2[ic] at=45n
meas tran ic_s_b4 find @q.xdut.xs.xqb4.qnpn13g2[ic] at=45n
meas tran ic_d_a1 find @q.xdut.xd.xqa1.qnpn13g2[ic] at=45n
meas tran ic_d_a2 find @q.xdut.xd.xqa2.qnpn13g2[ic] at=45n
meas tran ic_d_a3 find @q.xdut.xd.xqa3.qnpn13g2[ic] at=45n
meas tran ic_d_a4 find @q.xdut.xd.xqa4.qnpn13g2[ic] at=45n
meas tran ic_d_b1 find @q.xdut.xd.xqb1.qnpn13g2[ic] at=45n
meas tran ic_d_b2 find @q.xdut.xd.xqb2.qnpn13g2[ic] at=45n
meas tran ic_d_b3 find @q.xdut.xd.xqb3.qnpn13g2[ic] at=45n
meas tran ic_d_b4 find @q.xdut.xd.xqb4.qnpn13g2[ic] at=45n
let ic_s_qa = ic_s_a1 + ic_s_a2 + ic_s_a3 + ic_s_a4
let ic_s_qb = ic_s_b1 + ic_s_b2 + ic_s_b3 + ic_s_b4
let ic_d_qa = ic_d_a1 + ic_d_a2 + ic_d_a3 + ic_d_a4
let ic_d_qb = ic_d_b1 + ic_d_b2 + ic_d_b3 + ic_d_b4
meas tran i_rail_s find i(vmrs) at=45n
meas tran i_rail_d find i(vmrd) at=45n
meas tran i_dp_vdd find i(vmdp) at=45n
meas tran i_bias_vdd find i(vmb) at=45n
meas tran i_supply find i(vsup) at=45n
meas tran m_in find v(IN) at=45n
meas tran m_ind find v(IND) at=45n
meas tran m_sos find v(SOS) at=45n
meas tran m_sod find v(SOD) at=45n
meas tran m_pos find v(POS) at=45n
meas tran m_pod find v(POD) at=45n
meas tran m_load_s find v(xdut.xs.L) at=45n
meas tran m_load_d find v(xdut.xd.L) at=45n
meas tran m_coll_s find v(xdut.xs.C) at=45n
meas tran m_coll_d find v(xdut.xd.C) at=45n
meas tran m_vss find v(VSS) at=45n
meas tran m_vdd find v(VDD) at=45n
meas tran m_vrs find v(VRS) at=45n
meas tran m_vrd find v(VRD) at=45n
meas tran m_vbn find v(VBN) at=45n
meas tran m_vbp find v(VBP) at=45n
meas tran m_vcp find v(VCP) at=45n
meas tran m_vcd find v(VCD) at=45n
let ic_s_ma = (ic_s_qa+ic_s_qb)*1e3
let ic_d_ma = (ic_d_qa+ic_d_qb)*1e3
let ics_a = ic_s_qa*1e3
let ics_b = ic_s_qb*1e3
let icd_a = ic_d_qa*1e3
let icd_b = ic_d_qb*1e3
let irs = i_rail_s*1e3
let ird = i_rail_d*1e3
let idp = i_dp_vdd*1e3
let itot = -i_supply*1e3
let vce_s = m_coll_s-m_vss
let vce_d = m_coll_d-m_vss
let drop_s = m_vdd-m_vrs
let vsd_p = m_vrs-m_load_s
let vsd_b = m_vdd-m_vrs
set r_ic = "half a (xqa1..4) / half b (xqb1..4): signal $&ics_a / $&ics_b mA, dummy $&icd_a / $&icd_b mA (signal $&ic_s_ma, dummy $&ic_d_ma)"
set r_rail = "railfilt resistors: VRS $&irs mA, VRD $&ird mA; dualpre from VDD (both bypasses) $&idp mA; whole bench supply $&itot mA"
set r_dc1 = "IN $&m_in IND $&m_ind SOS $&m_sos SOD $&m_sod POS $&m_pos POD $&m_pod"
set r_dc2 = "load s $&m_load_s d $&m_load_d, collector s $&m_coll_s d $&m_coll_d, VRS $&m_vrs VRD $&m_vrd (drop $&drop_s)"
set r_dc3 = "VBN $&m_vbn VBP $&m_vbp VCP $&m_vcp VCD $&m_vcd"
set r_vce = "xdut.xs.xq* $&vce_s xdut.xd.xq* $&vce_d"
set r_sd = "XMp VSD $&vsd_p, XMby VSD $&vsd_b; $r_sat"
meas tran base find v(SOS) at=49n
meas tran pk max v(SOS) from=50n to=100n
let sig = v(SOS)-base
let a10 = 0.1*(pk-base)
let a90 = 0.9*(pk-base)
meas tran t10 when sig=a10 rise=1
meas tran t90 when sig=a90 rise=1
meas tran area8 integ sig from=50n to=58n
meas tran basep find v(POS) at=49n
meas tran pkp max v(POS) from=50n to=100n
let sigp = v(POS)-basep
let b10 = 0.1*(pkp-basep)
let b90 = 0.9*(pkp-basep)
meas tran tp10 when sigp=b10 rise=1
meas tran tp90 when sigp=b90 rise=1
meas tran areap8 integ sigp from=50n to=58n
let sospk = 1e3*(pk-base)
let pospk = 1e3*(pkp-basep)
let sosar = 1e12*area8
let posar = 1e12*areap8
let sostr = 1e9*(t90-t10)
let postr = 1e9*(tp90-tp10)
set r_q2 = "SOS peak $&sospk mV area $&sosar mV.ns rise $&sostr ns; POS peak $&pospk mV area $&posar mV.ns rise $&postr ns"
* ---- 20 fC pulse
alterparam qin=20f
reset
save all
tran 20p 250n 0 50p
meas tran base20 find v(SOS) at=49n
meas tran pk20 max v(SOS) from=50n to=100n
let sig20 = v(SOS)-base20
let c10 = 0.1*(pk20-base20)
let c90 = 0.9*(pk20-base20)
meas tran ts10 when sig20=c10 rise=1
meas tran ts90 when sig20=c90 rise=1
meas tran area20 integ sig20 from=50n to=58n
meas tran basep20 find v(POS) at=49n
meas tran pkp20 max v(POS) from=50n to=100n
let sigp20 = v(POS)-basep20
let d10 = 0.1*(pkp20-basep20)
let d90 = 0.9*(pkp20-basep20)
meas tran tq10 when sigp20=d10 rise=1
meas tran tq90 when sigp20=d90 rise=1
meas tran areap20 integ sigp20 from=50n to=58n
let vces = v(xdut.xs.C)-v(VSS)
let vced = v(xdut.xd.C)-v(VSS)
meas tran vces_max max vces from=50n to=250n
meas tran vces_min min vces from=50n to=250n
meas tran vced_max max vced from=50n to=250n
let sospk20 = 1e3*(pk20-base20)
let pospk20 = 1e3*(pkp20-basep20)
let sosar20 = 1e12*area20
let posar20 = 1e12*areap20
let sostr20 = 1e9*(ts90-ts10)
let postr20 = 1e9*(tq90-tq10)
set r_q20 = "SOS peak $&sospk20 mV area $&sosar20 mV.ns rise $&sostr20 ns; POS peak $&pospk20 mV area $&posar20 mV.ns rise $&postr20 ns"
set r_vce20 = "signal npn $&vces_min to $&vces_max V, dummy npn up to $&vced_max V"
* ---- 120 fC pulse: the least source-drain voltage of the load source and of the bypass
alterparam qin=120f
reset
save all
tran 20p 250n 0 50p
let vsdp120 = v(VRS)-v(xdut.xs.L)
let vsdb120 = v(VDD)-v(VRS)
meas tran vsdp_min min vsdp120 from=50n to=250n
meas tran vsdb_min min vsdb120 from=50n to=250n
meas tran sos120 max v(SOS) from=50n to=250n
meas tran base120 find v(SOS) at=49n
let sosup = sos120-base120
set r_q120 = "SOS up $&sosup V; least VSD of XMp $&vsdp_min V, of XMby $&vsdb_min V"
echo
echo "==== dualpre block bench summary (areas over the pulse's first 8 ns; Q x Rf = 14 and 140 mV.ns)"
echo "loop phase margin: $r_pm"
echo "Ic: $r_ic"
echo "rail currents: $r_rail"
echo "DC (V): $r_dc1"
echo "DC (V): $r_dc2"
echo "bias (V): $r_dc3"
echo "VCE idle (V): $r_vce"
echo "sources (V): $r_sd"
echo "VCE during 20 fC: $r_vce20"
echo "2 fC: $r_q2"
echo "20 fC: $r_q20"
echo "120 fC: $r_q120"
.endc
.end
