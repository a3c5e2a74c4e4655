* model block bench (d): the one-shot's HIT width for the channel model's fit (model/fit.py fills the @...@)
.include @HEADER@
.include @NETLIST@
* supply through 1 Ohm each side
VSUP vddb 0 {vdd}
RVDD vddb vdd 1
RVSS vss 0 1
* comparator output stand-in: CMOS edges of 0.3 ns through 500 Ohm (its 2u/4u output inverter;
* FIRE's 10-90% rise is 0.3 to 0.5 ns in comp.sp at tt)
* fires: 2 ns at 20 ns, 30 ns at 100 ns; DRV is the decision the model's fire stands for
* (IN carries the one-shot's kickback, up to 43 mV at tt when HIT falls)
VIN drv 0 PWL(0 0 20n 0 20.3n {vdd} 22n {vdd} 22.3n 0
+ 100n 0 100.3n {vdd} 130n {vdd} 130.3n 0)
RIN drv in 500
cw9 in vss 20f                   $ FIRE wire load, as cells/butrel.sp
xos in hit vdd vss oneshot
CL hit vss 100f                  $ HIT pin load
.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
save drv in hit xos.d3
tran 10p 200n 0 50p
wrdata @TABLE@ v(drv) v(in) v(hit) v(xos.d3)
.endc
.end
