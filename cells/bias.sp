* bias: mirror tree with start-up (architecture "bias", doc/interfaces.md "Bias distribution").
*
* IREF (20 uA into the pin) goes into a diode of two hv-NMOS units; VBN is that diode's gate
* voltage through an RC filter. Unit sink: sg13_hv_nmos w=2u l=2u, source on VSS. Unit source:
* sg13_hv_pmos w=8u l=2u, source on VDD (overdrive about 0.41 V at 10 uA, like the NMOS unit's
* 0.40 V, so w=8u was kept). With the bench's 1 MOhm shunt on IREF, the pin at 1.04 V loses 1 uA:
* units carry 9.5 uA (NMOS, drain at 1 V) and 9.8 uA (PMOS, drain at 1.5 V) at every corner.
* VCP and VCD are fixed from VSS: 20 uA from two PMOS units into an rppd on top of a diode of two
* NMOS units (the diode tracks the cascodes' threshold, the rppd sets V_G - V_T).
*   VCP 1.77 V tt (1.65 ff_hot, 1.88 ss_cold): preamp cascode, VCE 0.57 to 0.70 V at 1.3 mA,
*       V_G - V_T 1.01 V at ff_hot (D6).
*   VCD 2.63 V tt (2.46 ff_hot, 2.75 ss_cold): diffstage and shaper cascodes, 0.23 V above the
*       first cut's so that diffstage's collectors stand at its bases (1.4 to 1.8 V) and the shaper's
*       0.13 to 0.26 V above theirs (review of the first cut, C4); the largest |VCE| under them is
*       1.32 V (signoff sim stress, ss_hot, 1.2 pC). To move VCD, change XRcd's l alone: 10 mV per
*       um at tt (0.51 kOhm/um at 20 uA).
* The PTAT line for the pairs of diffstage and shaper is a cell of its own (cells/ptat.sp).
* Start-up: MS1 (a 1 uA pull-up) holds SU high while VBN is low; MS3 then drives current into the
* reference diode from VDD. Once VBN is up, MS2 pulls SU to VSS and MS3 is off (VGS = -1.04 V).
* Current from VDD 60 uA (VBP leg 19, VCP 20, VCD 20, start-up sense 1), plus IREF.

.subckt bias IREF VBN VBP VCP VCD VDD VSS
* reference diode: two units at 9.5 uA each
XMr1 IREF IREF VSS VSS sg13_hv_nmos w=2u l=2u
XMr2 IREF IREF VSS VSS sg13_hv_nmos w=2u l=2u
* IREF pin decoupling: 7.35 pF to VSS. The pin's source has 1 pF to bench ground, so a 50 mV step
* of the ground pin pushed 50 fC into the diode in 1 ns: IREF jumped by tens of mV, the diode
* rectified it and VBN moved 2.4 mV under the ground square, which the two preamps answer unequally
* (half of the ground square's 0.162 fC at ff_hot; review of the core, E2). With 7.35 pF the pin moves
* 1/8 as far: 0.127 fC (VBN 1.26 mV; copies of the ripple bench, ff_hot, extracted core)
XCr IREF VSS cap_cmim w=70u l=70u
* VBN filter: 51 kOhm, 3.75 pF to VSS (0.8 MHz); VBN follows VSS above that, like the sinks' sources
XRn IREF VBN VSS rppd w=0.5u l=100u
XCn VBN VSS cap_cmim w=50u l=50u
* VBP: two NMOS units draw 19 uA from a diode of two PMOS units; 51 kOhm and 3.75 pF to VDD
XMn1 PD VBN VSS VSS sg13_hv_nmos w=2u l=2u
XMn2 PD VBN VSS VSS sg13_hv_nmos w=2u l=2u
XMp1 PD PD VDD VDD sg13_hv_pmos w=8u l=2u
XMp2 PD PD VDD VDD sg13_hv_pmos w=8u l=2u
XRp PD VBP VSS rppd w=0.5u l=100u
XCp VBP VDD cap_cmim w=50u l=50u
* VCP = VGS(2 units, 20 uA) + 20 uA x 36.7 kOhm; 2.4 pF to VSS
XMp3 VCP VBP VDD VDD sg13_hv_pmos w=8u l=2u
XMp4 VCP VBP VDD VDD sg13_hv_pmos w=8u l=2u
XRcp VCP NCP VSS rppd w=0.5u l=72u
XMd1 NCP NCP VSS VSS sg13_hv_nmos w=2u l=2u
XMd2 NCP NCP VSS VSS sg13_hv_nmos w=2u l=2u
XCcp VCP VSS cap_cmim w=40u l=40u
* VCD = VGS(2 units, 20 uA) + 20 uA x 82.4 kOhm; 2.4 pF to VSS. XRcd's l sets VCD.
XMp5 VCD VBP VDD VDD sg13_hv_pmos w=8u l=2u
XMp6 VCD VBP VDD VDD sg13_hv_pmos w=8u l=2u
XRcd VCD NCD VSS rppd w=0.5u l=160u     $ 82.4 kOhm (136 um in the first cut): VCD up 0.23 V
XMd3 NCD NCD VSS VSS sg13_hv_nmos w=2u l=2u
XMd4 NCD NCD VSS VSS sg13_hv_nmos w=2u l=2u
XCcd VCD VSS cap_cmim w=40u l=40u
* start-up branch: conducts only while the tree is off
XMs1 SU VSS VDD VDD sg13_hv_pmos w=0.5u l=40u
XMs2 SU VBN VSS VSS sg13_hv_nmos w=2u l=2u
XMs3 VDD SU IREF VSS sg13_hv_nmos w=2u l=1u
.ends bias
