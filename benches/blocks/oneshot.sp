oneshot block bench: HIT width for single and paired fires, idle and average current
* The runner prepends the kit's corner models, .param vdd, .temp and every cells/*.sp.
* VDD and VSS through 1 Ohm each; IN from a CMOS-edged source (0.3 ns edges) through 200 Ohm,
* the output impedance of the comparator's output inverter; HIT loaded by the 100 fF pin load.
VSUP vddb 0 {vdd}
RVDD vddb vdd 1
RVSS vss 0 1
* fires: 1 ns at 20 ns, 3 ns at 70 ns, 30 ns at 120 ns,
* pairs of 1.5 ns fires, the second 3 / 5 / 10 ns after the first's release (220, 320, 420 ns),
* a 30 ns fire and a 1.5 ns fire 3 ns after its release (520 ns), a 0.6 ns runt fire (600 ns)
VIN ins 0 PWL(0 0 20n 0 20.3n {vdd} 21n {vdd} 21.3n 0
+ 70n 0 70.3n {vdd} 73n {vdd} 73.3n 0
+ 120n 0 120.3n {vdd} 150n {vdd} 150.3n 0
+ 220n 0 220.3n {vdd} 221.5n {vdd} 221.8n 0  224.8n 0 225.1n {vdd} 226.3n {vdd} 226.6n 0
+ 320n 0 320.3n {vdd} 321.5n {vdd} 321.8n 0  326.8n 0 327.1n {vdd} 328.3n {vdd} 328.6n 0
+ 420n 0 420.3n {vdd} 421.5n {vdd} 421.8n 0  431.8n 0 432.1n {vdd} 433.3n {vdd} 433.6n 0
+ 520n 0 520.3n {vdd} 550n {vdd} 550.3n 0  553.3n 0 553.6n {vdd} 554.8n {vdd} 555.1n 0
+ 600n 0 600.3n {vdd} 600.6n {vdd} 600.9n 0)
RIN ins in 200
XDUT in hit vdd vss oneshot
CL hit vss 100f
.option method=gear reltol=1e-4
.control
save v(in) v(hit) i(VSUP) v(xdut.vc) v(vddb)
tran 20p 640n
let h = v(vddb)[1]/2
meas tran idle avg i(VSUP) from=5n to=18n
let idle_ua = -idle*1e6
print idle_ua
meas tran iavg avg i(VSUP) from=0 to=640n
let iavg_ua = -iavg*1e6
print iavg_ua
meas tran w_1ns trig v(hit) val=$&h rise=1 td=15n targ v(hit) val=$&h fall=1 td=15n
meas tran w_3ns trig v(hit) val=$&h rise=1 td=65n targ v(hit) val=$&h fall=1 td=65n
meas tran w_30ns trig v(hit) val=$&h rise=1 td=115n targ v(hit) val=$&h fall=1 td=115n
meas tran d_in_hit trig v(in) val=$&h rise=1 td=15n targ v(hit) val=$&h rise=1 td=15n
* pairs: HIT time from the second fire's rising edge to the next HIT fall (after2nd), and the
* width of the HIT pulse that holds it
meas tran gap3_after2nd trig v(in) val=$&h rise=1 td=224n targ v(hit) val=$&h fall=1 td=225n
meas tran gap3_width trig v(hit) val=$&h rise=1 td=215n targ v(hit) val=$&h fall=1 td=225n
meas tran gap5_after2nd trig v(in) val=$&h rise=1 td=326n targ v(hit) val=$&h fall=1 td=327n
meas tran gap5_width trig v(hit) val=$&h rise=1 td=315n targ v(hit) val=$&h fall=1 td=315n
meas tran gap5_low_min min v(hit) from=326n to=327.3n
meas tran gap10_w1 trig v(hit) val=$&h rise=1 td=415n targ v(hit) val=$&h fall=1 td=415n
meas tran gap10_w2 trig v(in) val=$&h rise=1 td=431n targ v(hit) val=$&h fall=1 td=432n
meas tran long_gap3_w2 trig v(in) val=$&h rise=1 td=552n targ v(hit) val=$&h fall=1 td=553.5n
meas tran w_0p6ns trig v(hit) val=$&h rise=1 td=595n targ v(hit) val=$&h fall=1 td=595n
meas tran vc_min_pair3 min v(xdut.vc) from=225n to=226.5n
meas tran hit_lo max v(hit) from=190n to=218n
meas tran hit_hi min v(hit) from=125n to=145n
.endc
.end
