* oneshot: holds every comparator fire at least 5 ns, HIT = IN OR pulse, for Butrel.
* P is an edge-triggered, retriggerable one-shot timed by rppd x cap_cmim: each rising edge of IN
* makes a short reset pulse (three-inverter delay, about 0.5 ns) that discharges the timing
* capacitor through an hv-NMOS switch; the capacitor then recharges through the rppd from VDD and P
* stays high until it crosses the timing inverter's threshold (about VDD/2, RC ln 2).
* A small latch keeps a second switch on until the capacitor is empty, so that even a fire shorter
* than the edge pulse resets it fully. Every fire therefore starts its timing from a fully reset
* capacitor, whatever the previous fire did: a fire soon after a release (or during a running
* pulse) still gets the full width.
* Idle: capacitor at VDD, reset off, no static current in any branch.
*
.subckt oneshot IN OUT VDD VSS

* ---- leading-edge reset pulse: RST = IN AND NOT(IN delayed by three inverters)
XD1N D1 IN VSS VSS sg13_hv_nmos w=0.6u l=1u     $ long-L inverters: about 0.15 ns each
XD1P D1 IN VDD VDD sg13_hv_pmos w=1.2u l=1u
XD2N D2 D1 VSS VSS sg13_hv_nmos w=0.6u l=1u
XD2P D2 D1 VDD VDD sg13_hv_pmos w=1.2u l=1u
XD3N D3 D2 VSS VSS sg13_hv_nmos w=0.6u l=1u     $ D3 = IN delayed, inverted
XD3P D3 D2 VDD VDD sg13_hv_pmos w=1.2u l=1u
XNAN RSTB IN RS1 VSS sg13_hv_nmos w=2u l=0.45u  $ NAND(IN, D3): low during the reset pulse
XNBN RS1 D3 VSS VSS sg13_hv_nmos w=2u l=0.45u   $ series NMOS at twice the inverter width
XNAP RSTB IN VDD VDD sg13_hv_pmos w=2u l=0.4u
XNBP RSTB D3 VDD VDD sg13_hv_pmos w=2u l=0.4u
XRIN RST RSTB VSS VSS sg13_hv_nmos w=2u l=0.45u $ drives the switch gate (about 12 fF)
XRIP RST RSTB VDD VDD sg13_hv_pmos w=5u l=0.4u  $ fast rising RST

* ---- timing: 22 kOhm x 0.42 pF (with gate loads) = 9.2 ns; P lasts about RC ln 2 = 6.4 ns after the reset
XRT VDD VC VSS rppd w=1u l=85.0u                 $ 22 kOhm timing resistor (260 Ohm/sq)
XCT VC VSS cap_cmim w=16.3u l=16.3u              $ 0.40 pF timing capacitor
XSW VC RST VSS VSS sg13_hv_nmos w=8u l=0.45u     $ reset switch: about 200 Ohm, 0.4 pF from 3.3 V in 0.2 ns
XSW2 VC Q VSS VSS sg13_hv_nmos w=8u l=0.45u      $ second switch, held by the latch until VC is discharged

* ---- reset latch: a fire too short for the edge pulse to empty the capacitor still resets it fully
* Q = NOR(R, QB), QB = NOR(RST, Q): set by the edge pulse, cleared by R = VC below about 0.8 V,
* delayed by two inverters so that the switch stays on until VC is near 0 V.
XDLN DL VC VSS VSS sg13_hv_nmos w=2u l=0.45u     $ low-threshold detector: strong NMOS, weak PMOS
XDLP DL VC VDD VDD sg13_hv_pmos w=0.5u l=1u
XR1N DLB DL VSS VSS sg13_hv_nmos w=0.6u l=1u     $ about 0.3 ns more switch-on after VC passes 0.8 V
XR1P DLB DL VDD VDD sg13_hv_pmos w=1.2u l=1u
XR2N R DLB VSS VSS sg13_hv_nmos w=0.6u l=1u
XR2P R DLB VDD VDD sg13_hv_pmos w=1.2u l=1u
XLAN Q R VSS VSS sg13_hv_nmos w=1u l=0.45u       $ NOR(R, QB) -> Q
XLBN Q QB VSS VSS sg13_hv_nmos w=1u l=0.45u
XLAP Q R LQ VDD sg13_hv_pmos w=4u l=0.4u
XLBP LQ QB VDD VDD sg13_hv_pmos w=4u l=0.4u
XLCN QB RST VSS VSS sg13_hv_nmos w=1u l=0.45u    $ NOR(RST, Q) -> QB
XLDN QB Q VSS VSS sg13_hv_nmos w=1u l=0.45u
XLCP QB RST LQB VDD sg13_hv_pmos w=2u l=0.4u
XLDP LQB Q VDD VDD sg13_hv_pmos w=2u l=0.4u

* ---- threshold detector and shaping: P high while VC is below about VDD/2
XTN PT VC VSS VSS sg13_hv_nmos w=1u l=0.45u      $ timing inverter, threshold near VDD/2
XTP PT VC VDD VDD sg13_hv_pmos w=2u l=0.4u
XPBN PB PT VSS VSS sg13_hv_nmos w=1u l=0.45u     $ sharpens the slow timing edge
XPBP PB PT VDD VDD sg13_hv_pmos w=2u l=0.4u
XPN P PB VSS VSS sg13_hv_nmos w=1u l=0.45u
XPP P PB VDD VDD sg13_hv_pmos w=2u l=0.4u

* ---- HIT = IN OR Q OR P: NOR then a driver for 100 fF (Q bridges IN's fall and P's rise)
XOAN HB IN VSS VSS sg13_hv_nmos w=1u l=0.45u     $ NOR(IN, Q, P), parallel NMOS
XOBN HB P VSS VSS sg13_hv_nmos w=1u l=0.45u
XOCN HB Q VSS VSS sg13_hv_nmos w=1u l=0.45u
XOAP HB IN OH VDD sg13_hv_pmos w=6u l=0.4u       $ three series PMOS at three times the inverter width
XOBP OH P OH2 VDD sg13_hv_pmos w=6u l=0.4u
XOCP OH2 Q VDD VDD sg13_hv_pmos w=6u l=0.4u
XOUN OUT HB VSS VSS sg13_hv_nmos w=4u l=0.45u    $ driver: 100 fF pin load in about 0.3 ns
XOUP OUT HB VDD VDD sg13_hv_pmos w=10u l=0.4u
CW1 VC VSS 3f                                     $ wire load, estimated: timing node routing
CW2 OUT VSS 10f                                   $ wire load, estimated: output route to the pad
.ends oneshot
