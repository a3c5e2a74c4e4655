* qjitter: the charge-mode width's rms jitter at 20 fC from the channel's noise, an estimate from
* .noise and .ac at idle, not a transient noise run (architecture, "Time-over-threshold mode": under
* one 5 ns clock cycle at 20 fC). MODE high from t = 0: .noise and .ac need the charge-mode
* operating point, which fails at ss_cold (the stretcher's open item), so the bench fails there.
*   slope, gate: a 20 fC pulse at 2 us; the run-down slope of the integrating node (xstr.xc) by least
*       squares over the middle of the run-down, and the gate's length from the busy latch (xstr.l)
*       rising to the run-down (xstr.run) rising.
*   noise: .noise at xstr.xc and at the end comparator's threshold (xstr.vth) at idle, the leak on
*       (the idle leaky integrator linearised); .ac of a 1 A test current into xstr.xc gives the
*       node's impedance Z and its capacitance C (Im(1/Z)/w at 150 MHz, where the leak branch
*       is a resistor: 0.88 pF at tt, with the switches and Y; 1.5 pF at 1 MHz through VREF's 0.5 pF).
*   The post (measure/jitter.py) turns the idle noise into one Norton current (v_n / |Z|) and weighs
*       it by |Z + (exp(jwT) - 1)/(jwC)|^2: the idle value held when the gate opens plus the gate's
*       integral, with their correlation; the threshold's noise is added in quadrature; over the slope.
* Its limits, stated in the row's about and here: (1) the leak's own thermal noise is counted in the
* gate too, though the gate cuts it (an overestimate); (2) the noise is that of the operating point at
* idle, not of the 20 fC pulse's path through the tap (the tap pair moves 3 uA of its 95 uA at 20 fC:
* small); (3) the run-down source's noise over the run-down and the end comparator's own input noise
* are not in the .noise (by hand about 0.05 ns and 0.15 ns at tt: a 1 uA PMOS over 50 ns, and about
* 17 nV/rtHz over 100 MHz against 1.2 mV/ns); (4) the fire's own jitter at the leading edge is not in
* it (by hand under 0.1 ns: noise at the decision node over a 20 fC edge of about 80 mV/ns); (5) the
* band is 1 kHz to 5 GHz: slower noise is a drift of T0 shared by every pulse; (6) the threshold's
* noise is added in quadrature, though its slow part is VREF's, which the idle node follows too and
* which then cancels (an overestimate: at tt 1.5 of the 2.0 mV at the gate's end lies below 1 MHz). A transient noise run
* (seeded trrandom sources sized from this .noise) would measure what this estimates.
.include benches/stimulus.inc
.include cells/butrel.sp
.include benches/nodeset.inc
.param mode=1 q1=20f t1=2u t2=10u t3=11u t4=12u t5=13u t6=14u t7=15u t8=16u t9=17u t10=18u
.param t11=19u t12=20u
xdut inp indp vdd vss irefp ithpp ithnp hitp modep vdddp hitdp butrel
* HIT pin load
chit hitp vss 100f
* test current into the integrating node (zero but in the .ac)
iinj 0 xdut.xstr.xc dc 0 ac 0
* ngspice's default solver: KLU breaks .noise
.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
save hitp xdut.xstr.xc xdut.xstr.l xdut.xstr.run
tran 0.1n 2.4u 0 0.4n
wrdata qjitter.txt v(hitp) v(xdut.xstr.xc) v(xdut.xstr.l) v(xdut.xstr.run)
save all
noise v(xdut.xstr.xc) itube dec 20 1k 5g
setplot noise1
wrdata qjitter_xc.txt onoise_spectrum
noise v(xdut.xstr.vth) itube dec 20 1k 5g
setplot noise3
wrdata qjitter_vth.txt onoise_spectrum
alter @iinj[acmag] = 1
ac dec 20 1k 5g
let z_re = real(v(xdut.xstr.xc))
let z_im = imag(v(xdut.xstr.xc))
wrdata qjitter_z.txt z_re z_im
.endc
.end
