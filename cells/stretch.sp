.subckt stretch FIRE HOS TP TN MODEI VBN VDD VSS HIT
* ---- mode, bias enable and ready
XMIN MIB MODEI VSS VSS sg13_hv_nmos w=1u l=0.45u    $ MIB = NOT MODEI
XMIP MIB MODEI VDD VDD sg13_hv_pmos w=2u l=0.4u
XRMD MODEI MD VSS rhigh w=0.5u l=185u               $ 500 kOhm x 0.6 pF: bias stays on about 280 ns
XCMD MD VSS cap_cmim w=20u l=20u                    $ after MODE falls (tt): the reset empties XC and
*                                                     the tails fade out first (soft stop, BENS);
*                                                     at 20 ns the tails and the cascodes dropped at
*                                                     once, Y pulled D1 down, and the couplers' kick
*                                                     fired the channel 60 ns later (doc/failures.md)
XMDN MDB MD VSS VSS sg13_hv_nmos w=1u l=0.45u
XMDP MDB MD VDD VDD sg13_hv_pmos w=2u l=0.4u
XBEA BEN MIB BE1 VSS sg13_hv_nmos w=2u l=0.45u      $ BEN = NAND(MIB, MDB): MODEI or MD high
XBEB BE1 MDB VSS VSS sg13_hv_nmos w=2u l=0.45u
XBEC BEN MIB VDD VDD sg13_hv_pmos w=2u l=0.4u
XBED BEN MDB VDD VDD sg13_hv_pmos w=2u l=0.4u
XBBN BENB BEN VSS VSS sg13_hv_nmos w=1u l=0.45u
XBBP BENB BEN VDD VDD sg13_hv_pmos w=2u l=0.4u
* bias up: one PMOS unit into 250 kOhm (2.4 V at 9.8 uA, VDD/2 at 6 to 7 uA) with 3.6 pF: ready
* about 0.9 us after the bias turns on; XC's idle level still moved 11 mV from 0.9 to 1.5 us after
* MODE rose (tt), and by 150 mV at 0.3 us, where a 1.2 pF detector let it arm (doc/failures.md)
XPBU BU PB VDD VDD sg13_hv_pmos w=8u l=2u
XRBU BU VSS VSS rhigh w=0.5u l=92u
XCBU BU VSS cap_cmim w=48.8u l=48.8u
XBUN BUB BU VSS VSS sg13_hv_nmos w=1u l=0.45u
XBUP BUB BU VDD VDD sg13_hv_pmos w=2u l=0.4u
XRDA RDY MIB VSS VSS sg13_hv_nmos w=1u l=0.45u      $ RDY = NOR(MIB, BUB): charge mode, bias up
XRDB RDY BUB VSS VSS sg13_hv_nmos w=1u l=0.45u
XRDC RDY MIB RD1 VDD sg13_hv_pmos w=4u l=0.4u
XRDD RD1 BUB VDD VDD sg13_hv_pmos w=4u l=0.4u
XRSN RST RDY VSS VSS sg13_hv_nmos w=1u l=0.45u      $ RST: reset switch on
XRSP RST RDY VDD VDD sg13_hv_pmos w=2u l=0.4u

* ---- local bias, off in counting mode. VBN carries one gate only: with every sink on VBN the
* channel's operating point failed at tt (doc/failures.md); VBL is the cell's own unit-sink gate
XB0 B0 VBN VSS VSS sg13_hv_nmos w=2u l=2u           $ one unit, 9.5 uA
XB0S PB BEN B0 VSS sg13_hv_nmos w=2u l=0.45u        $ bias switch
XPB PB PB VDD VDD sg13_hv_pmos w=8u l=2u            $ PMOS unit diode
XPBO PB BEN VDD VDD sg13_hv_pmos w=1u l=0.4u        $ holds the PMOS units off when BEN is low
XPL VBL PB VDD VDD sg13_hv_pmos w=8u l=2u m=2       $ 2 PMOS units into a 2-unit diode: VBL
XNL VBL VBL VSS VSS sg13_hv_nmos w=2u l=2u m=2
XNLO VBL BENB VSS VSS sg13_hv_nmos w=1u l=0.45u     $ VBL to VSS when off
* references: VCN, 2 PMOS units (19.6 uA) down a string onto a 2-unit NMOS diode (1.04 V at tt,
* tracks the cascodes' VT); VREF, a PMOS follower on the string's tap VG, so that the leak's
* current does not move it (on the string itself the tail's leak current moved it 20 mV for us
* after 200 fC); VTH, 2 PMOS units through 2 kOhm into VREF. VTH 2.15, VREF 2.11, VCN 2.1 V at tt
XPS2 VCN PB VDD VDD sg13_hv_pmos w=8u l=2u m=2
XRC VCN VG VSS rppd w=0.5u l=75u                    $ 39 kOhm
XRCG VG NDI VSS rppd w=0.5u l=28.8u                 $ 15 kOhm: VG 1.33 V
XND NDI NDI VSS VSS sg13_hv_nmos w=2u l=2u m=2
XFV VSS VG VREF VREF sg13_hv_pmos w=20u l=0.5u ng=2 $ follower, own n-well: about 5 kOhm out
XPS VTH PB VDD VDD sg13_hv_pmos w=8u l=2u m=2
XRD VTH VREF VSS rppd w=2u l=15.7u                  $ 2.0 kOhm: delta = 40 mV, sets T0
XCTH VTH VSS cap_cmim w=11.5u l=11.5u               $ 0.2 pF, comparator reference
XCRF VREF VSS cap_cmim w=18.2u l=18.2u              $ 0.5 pF, leak and reset return
XCCN VCN VSS cap_cmim w=36.5u l=36.5u               $ 2 pF: VCN rises over about 200 ns; at 0.5 pF the
*                                                     cascodes' fast start kicked the tap and fired
*                                                     the channel as MODE rose
XZCN VCN BENB VSS VSS sg13_hv_nmos w=1u l=0.45u     $ cascodes off with the bias: D1, D2 float, so Y
*                                                     (falling with VREF) no longer pulls one side
XZTH VTH BENB VSS VSS sg13_hv_nmos w=1u l=0.45u     $ string to VSS when off: counting mode's operating
*                                                     point failed with it floating (doc/failures.md)
* dump node for the input's current during the run-down: 2 PMOS units into two stacked 2-unit diodes,
* about 2.2 V, near XC's level, so that Y hardly moves when it is steered
XPDM DMP PB VDD VDD sg13_hv_pmos w=8u l=2u m=2
XND1 DMP DMP DM1 VSS sg13_hv_nmos w=2u l=2u m=2
XND2 DM1 DM1 VSS VSS sg13_hv_nmos w=2u l=2u m=2
XCDM DMP VSS cap_cmim w=18.2u l=18.2u               $ 0.5 pF
XZDM DMP BENB VSS VSS sg13_hv_nmos w=1u l=0.45u     $ to VSS when off, as the string

* ---- tap V-to-I: degenerated hv-NMOS pair, AC-coupled from POS/POD, equal loads on both
* gate bias VB, always on (one unit, so that MODE does not recharge the couplers): 1.51 V at tt,
* 1.42 V at ff_hot, following VCN (both IREF units into rppd over unit diodes): the pair's VDS is
* 0.48 V at tt and 0.44 V at ff_hot at idle; from VDD through 180 kOhm rhigh it did not follow, the pair
* fell into triode at ff_hot and k was 21% under tt with 1.8% INL (copies of qwidth at both corners)
XVN0 PVB VBN VSS VSS sg13_hv_nmos w=2u l=2u         $ one unit, 9.5 uA
XVP PVB PVB VDD VDD sg13_hv_pmos w=8u l=2u
XVM VB PVB VDD VDD sg13_hv_pmos w=8u l=2u
XRVB VB NDV VSS rppd w=0.5u l=90.5u                 $ 47 kOhm over a unit diode
XNV NDV NDV VSS VSS sg13_hv_nmos w=2u l=2u
XCVB VB VSS cap_cmim w=58u l=58u                    $ 5 pF: each gate's resistor feeds VB little signal
* couplers: 0.5 pF into 200 kOhm, 100 ns high-pass. The ion tail passes the preamp uncancelled; the
* high-pass turns the tail of a 200 fC pulse 1 us earlier from +9.5 ns of width (the model, leak
* and gate integrating it) to -1.4 ns, and costs the pulse's own window about 25% of its integral.
* At 200 ns its undershoot gave -11 ns, at 350 and 500 ns -9.5 ns (copies of the channel at tt)
XCC1 TP G1 cap_cmim w=26u l=26u
XCC2 TN G2 cap_cmim w=26u l=26u
XRB1 G1 VB VSS rppd w=0.5u l=192.3u                 $ 100 kOhm, rppd like the gate's: tau tracks it
XRB2 G2 VB VSS rppd w=0.5u l=192.3u
* Tap: POS-POD, ahead of the pole-zero ladder (its first stages limit before 200 fC). Its integral
* over the first 27 ns is 9.92 mV ns/fC at 4 fC and 9.79 at 200 fC (-1.3%), 0.254 V peak at 200 fC
* (qwidth, tt). Load: two 1 pF couplers into gates of w=80u l=0.5u, the same on both sides.
* Charge before the fire: the fire comes 5.5 (200 fC) to 9.4 ns (4 fC) after the pulse starts, when
* 79 to 111% of the first-8-ns charge has reached the tap; XC leaks to VREF with tau 19 ns at idle,
* which keeps 89 to 78% of it (the tap's waveform weighted by exp(-(t_fire - t)/tau), qwidth at tt,
* first cut; the leak is 21 ns now). The fire opens the leak (S) and starts the gate: pure
* integration for 22 ns, so the window from the pulse's start is about 28 ns, under 35 ns. The ion
* tail of a 200 fC pulse 1 us earlier (95 nA) would add about 95 nA x (28 ns + 21 ns x 0.9) = 4.5 fC
* of input charge, 2.7 fC of the 8-ns charge or 6 ns at 2.15 ns/fC: over one 5 ns cycle; the
* couplers' high-pass takes it down (above).
* k = 2 x (kept tap integral) / (R_eff x I_rd), R_eff = RVI + 2/gm of the pair: 2.15 ns/fC at tt,
* 1.92 to 2.22 over the corners (qwidth, every corner). RVI is an rppd like the preamp's Rf, and
* I_rd comes from IREF's units.
* 15 units a side (143 uA): the 200 fC peak, 0.255 V at tt, moves 42 uA a side (x = 0.29)
XT1 T1 VBL VSS VSS sg13_hv_nmos w=2u l=2u m=15
XT2 T2 VBL VSS VSS sg13_hv_nmos w=2u l=2u m=15
XE1 S1 BENS T1 VSS sg13_hv_nmos w=16u l=0.45u       $ bias switches, 30 mV at 143 uA
XE2 S2 BENS T2 VSS sg13_hv_nmos w=16u l=0.45u
XRSS MODEI BENS VSS rhigh w=0.5u l=74u              $ soft start and stop: 200 kOhm x 0.3 pF from
*                                                     MODEI, so the tails fade while the bias holds
XCSS BENS VSS cap_cmim w=14.1u l=14.1u
XM1 D1 G1 S1 VSS sg13_hv_nmos w=80u l=0.5u ng=8     $ wide: low VGS, 1/gm a small share of RVI
XM2 D2 G2 S2 VSS sg13_hv_nmos w=80u l=0.5u ng=8
XRVI S1 S2 VSS rppd w=2u l=38.5u                    $ 5.0 kOhm, rppd like Rf: k tracks the preamp
* cascodes at VCN: D1, D2 1.12 V at tt, 1.05 V at ff_cold, so the pair's VDS is 0.42 and 0.27 V; at
* 0.19 and 0.11 V (w=40u pair, w=20u cascodes, VCN 0.1 V lower) the pair sat in triode and k fell 33%
* at ff_cold
XK1 Y VCN D1 VSS sg13_hv_nmos w=60u l=0.5u ng=6     $ wide: low VGS, D1 high
XK2 PD VCN D2 VSS sg13_hv_nmos w=60u l=0.5u ng=6
* PMOS mirror: Y = (I0 - i) - (I0 + i) = -2i; l=2u for output resistance (Y moves 0.5 V in a gate)
XPD PD PD VDD VDD sg13_hv_pmos w=120u l=2u ng=6
XPO Y PD VDD VDD sg13_hv_pmos w=120u l=2u ng=6
XPDO PD BEN VDD VDD sg13_hv_pmos w=1u l=0.4u        $ mirror off in counting mode

* ---- steering: Y into XC (idle, gate), into DMP (run-down); run-down source the other way
XSXN Y RUNB XC VSS sg13_hv_nmos w=4u l=0.45u        $ transmission gates: XC and DMP sit near 2 V,
XSXP Y RUN XC VDD sg13_hv_pmos w=8u l=0.4u          $ where one NMOS alone is weak at 3.0 V
XSDN Y RUN DMP VSS sg13_hv_nmos w=4u l=0.45u
XSDP Y RUNB DMP VDD sg13_hv_pmos w=8u l=0.4u
* run-down: one NMOS unit into a 12-unit PMOS diode, one PMOS unit out: 0.82 uA, IREF's
XRN0 RN0 VBL VSS VSS sg13_hv_nmos w=2u l=2u
XRNS PR BEN RN0 VSS sg13_hv_nmos w=2u l=0.45u
XPR PR PR VDD VDD sg13_hv_pmos w=8u l=2u m=12
XPRO PR BEN VDD VDD sg13_hv_pmos w=1u l=0.4u
XPRU RDN PR VDD VDD sg13_hv_pmos w=8u l=2u          $ 1/12 of a unit
XRXN RDN RUN XC VSS sg13_hv_nmos w=1u l=0.45u       $ into XC while RUN
XRXP RDN RUNB XC VDD sg13_hv_pmos w=2u l=0.4u
XRDN RDN RUNB DMP VSS sg13_hv_nmos w=1u l=0.45u     $ into DMP otherwise
XRDP RDN RUN DMP VDD sg13_hv_pmos w=2u l=0.4u

* ---- integrating capacitor, leak (idle), reset
XC XC VSS cap_cmim w=22.5u l=22.5u                  $ 0.76 pF (0.8 pF with the switches): 200 fC
*                                                     takes XC about 0.44 V under VREF, leaving Y
*                                                     0.5 V over VCN - VT; run-down 1.0 mV/ns
* T0: the gate (22 ns), the run-down across delta = VTH - VREF (40 mV at 1.0 mV/ns, 40 ns) less the
* pair's offset and the switches' charge, and the comparator's delay: 47.4 ns by the fit (qwidth, tt)
XRLK XC LK VSS rppd w=1u l=102u                     $ 26.7 kOhm: tau 21 ns at idle
XLKN LK LN VREF VSS sg13_hv_nmos w=2u l=0.45u
XLKP LK LNB VREF VDD sg13_hv_pmos w=4u l=0.4u
XRTN XC RST VREF VSS sg13_hv_nmos w=4u l=0.45u      $ reset: 0.8 pF in about 1 ns
XRTP XC RDY VREF VDD sg13_hv_pmos w=8u l=0.4u

* ---- end comparator: XC above VTH; NMOS pair (inputs near 2.1 V), one unit tail
XQT QT VBL VSS VSS sg13_hv_nmos w=2u l=2u
XQS QS BEN QT VSS sg13_hv_nmos w=2u l=0.45u
XQA CA XC QS VSS sg13_hv_nmos w=10u l=1u
XQB CB VTH QS VSS sg13_hv_nmos w=10u l=1u
XQC CA CA VDD VDD sg13_hv_pmos w=8u l=1u
XQD CB CA VDD VDD sg13_hv_pmos w=8u l=1u
XQE CB BENB VSS VSS sg13_hv_nmos w=1u l=0.45u       $ CB held low in counting mode (no shoot-through)
XO1N COB CB VSS VSS sg13_hv_nmos w=1u l=0.45u
XO1P COB CB VDD VDD sg13_hv_pmos w=2u l=0.4u
XO2N CO COB VSS VSS sg13_hv_nmos w=1u l=0.45u
XO2P CO COB VDD VDD sg13_hv_pmos w=2u l=0.4u

* ---- arming: S = FIRE AND NOT(FIRE delayed) AND RDY, a pulse of about 0.5 ns at the fire's rise
XF1N F1 FIRE VSS VSS sg13_hv_nmos w=0.6u l=1u       $ long-L inverters: about 0.15 ns each
XF1P F1 FIRE VDD VDD sg13_hv_pmos w=1.2u l=1u
XF2N F2 F1 VSS VSS sg13_hv_nmos w=0.6u l=1u
XF2P F2 F1 VDD VDD sg13_hv_pmos w=1.2u l=1u
XF3N F3 F2 VSS VSS sg13_hv_nmos w=0.6u l=1u
XF3P F3 F2 VDD VDD sg13_hv_pmos w=1.2u l=1u
XSAN SB FIRE SA1 VSS sg13_hv_nmos w=3u l=0.45u      $ NAND3
XSBN SA1 F3 SA2 VSS sg13_hv_nmos w=3u l=0.45u
XSCN SA2 RDY VSS VSS sg13_hv_nmos w=3u l=0.45u
XSAP SB FIRE VDD VDD sg13_hv_pmos w=2u l=0.4u
XSBP SB F3 VDD VDD sg13_hv_pmos w=2u l=0.4u
XSCP SB RDY VDD VDD sg13_hv_pmos w=2u l=0.4u
XSIN S SB VSS VSS sg13_hv_nmos w=1u l=0.45u
XSIP S SB VDD VDD sg13_hv_pmos w=2u l=0.4u

* ---- busy latch: L = NOR(RR, LN), LN = NOR(S, L); RR = RST OR (CO AND RUN)
XENA ENDB CO EN1 VSS sg13_hv_nmos w=2u l=0.45u      $ ENDB = NAND(CO, RUN)
XENB EN1 RUN VSS VSS sg13_hv_nmos w=2u l=0.45u
XENC ENDB CO VDD VDD sg13_hv_pmos w=2u l=0.4u
XEND ENDB RUN VDD VDD sg13_hv_pmos w=2u l=0.4u
XRRA RR RDY RR1 VSS sg13_hv_nmos w=2u l=0.45u       $ RR = NAND(RDY, ENDB)
XRRB RR1 ENDB VSS VSS sg13_hv_nmos w=2u l=0.45u
XRRC RR RDY VDD VDD sg13_hv_pmos w=2u l=0.4u
XRRD RR ENDB VDD VDD sg13_hv_pmos w=2u l=0.4u
XLAN L RR VSS VSS sg13_hv_nmos w=1u l=0.45u
XLBN L LN VSS VSS sg13_hv_nmos w=1u l=0.45u
XLAP L RR LQ VDD sg13_hv_pmos w=4u l=0.4u
XLBP LQ LN VDD VDD sg13_hv_pmos w=4u l=0.4u
XLCN LN S VSS VSS sg13_hv_nmos w=1u l=0.45u
XLDN LN L VSS VSS sg13_hv_nmos w=1u l=0.45u
XLCP LN S LQB VDD sg13_hv_pmos w=4u l=0.4u
XLDP LQB L VDD VDD sg13_hv_pmos w=4u l=0.4u
XLIN LNB LN VSS VSS sg13_hv_nmos w=1u l=0.45u
XLIP LNB LN VDD VDD sg13_hv_pmos w=2u l=0.4u

* ---- gate timer: GC precharged to VDD at idle (no static current), discharged by one VBL unit
* once L rises; GD when GC passes about VDD/2: C VDD / 2 I = 22 ns at tt. A constant current, so the
* gate moves only with the MIM and the supply (ff: C -10%, VDD +9%); through 70 kOhm rppd (RC ln 2)
* the window ended 24.1 ns after the pulse's start at ff_hot against 29.0 at tt, with this timer 26.7
* against 27.8 ns (copies of the qwidth bench at both corners)
XGP GC L VDD VDD sg13_hv_pmos w=4u l=0.4u
XGN GC L GS1 VSS sg13_hv_nmos w=2u l=0.45u          $ switch
XGI GS1 VBL VSS VSS sg13_hv_nmos w=2u l=2u          $ one unit, 9.5 uA
XCG GC VSS cap_cmim w=8.3u l=8.3u                   $ 0.1 pF and about 15 fF of gates and wire
XGIN GD GC VSS VSS sg13_hv_nmos w=1u l=0.45u
XGIP GD GC VDD VDD sg13_hv_pmos w=2u l=0.4u
XUNA RUNB L UN1 VSS sg13_hv_nmos w=2u l=0.45u       $ RUNB = NAND(L, GD)
XUNB UN1 GD VSS VSS sg13_hv_nmos w=2u l=0.45u
XUNC RUNB L VDD VDD sg13_hv_pmos w=2u l=0.4u
XUND RUNB GD VDD VDD sg13_hv_pmos w=2u l=0.4u
XUIN RUN RUNB VSS VSS sg13_hv_nmos w=2u l=0.45u
XUIP RUN RUNB VDD VDD sg13_hv_pmos w=4u l=0.4u

* ---- HIT = HOS OR (L AND RDY): two gates after HOS
XHAN LRB L HA1 VSS sg13_hv_nmos w=2u l=0.45u        $ LRB = NAND(L, RDY)
XHBN HA1 RDY VSS VSS sg13_hv_nmos w=2u l=0.45u
XHAP LRB L VDD VDD sg13_hv_pmos w=2u l=0.4u
XHBP LRB RDY VDD VDD sg13_hv_pmos w=2u l=0.4u
XHCN LR LRB VSS VSS sg13_hv_nmos w=1u l=0.45u
XHCP LR LRB VDD VDD sg13_hv_pmos w=2u l=0.4u
XONA HB HOS VSS VSS sg13_hv_nmos w=2u l=0.45u       $ NOR(HOS, LR)
XONB HB LR VSS VSS sg13_hv_nmos w=2u l=0.45u
XOPA HB HOS OH VDD sg13_hv_pmos w=8u l=0.4u
XOPB OH LR VDD VDD sg13_hv_pmos w=8u l=0.4u
XOUN HIT HB VSS VSS sg13_hv_nmos w=4u l=0.45u       $ driver: 100 fF pin load in about 0.3 ns
XOUP HIT HB VDD VDD sg13_hv_pmos w=10u l=0.4u

CW1 XC VSS 5f                                        $ wire load, estimated: integrating node
CW2 Y VSS 5f                                         $ wire load, estimated: steering node
CW3 GC VSS 3f                                        $ wire load, estimated: gate timer
CW4 HIT VSS 10f                                      $ wire load, estimated: output route to the pad
.ends stretch
