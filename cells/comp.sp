* comp: continuous-time comparator with hysteresis for Butrel.
* Fires (OUT high) while v(INP) - v(INN) exceeds the threshold ITH * RE * (1 + (rppd/rhigh)^2)
* (RE = 1.43 kOhm rppd per side, 2.9 mV per uA of ITH at tt); ITH = 0 puts the trip point at zero.
* Threshold against the passives (review of the core, E1): ITHN is drawn straight out of one
* emitter; ITHP reaches the other through two mirrors, each an rppd-degenerated diode copied into
* an rhigh-degenerated output, so its part goes as (rppd/rhigh)^2. rhigh falls against rppd at the
* fast corner and with temperature, so the trip rises where the channel's gain does: static trip at
* the decision node 26.4 / 24.1 / 30.0 / 24.1 / 31.7 mV at tt / ss_cold / ss_hot / ff_cold / ff_hot
* (noisehits; 31.9 / 34.4 / 35.2 / 28.8 / 29.7 mV with 2 ITH RE), threshold 1.89 to 2.24 fC
* (signoff sim noisehits and threshold, each corner, extracted core, on top of db3ccd1).
* Signal path: two RC sections (2 ns, then 1.2 ns: the channel's last noise filter) -> degenerated
* npn13G2 pair (8 separate instances a side, common centroid in layout) with tracking hv-NMOS
* cascodes and rppd loads -> hv-NMOS pair with hv-PMOS diode loads -> hv-PMOS/hv-NMOS mirrors 1:1 to
* a current output Y, held near 0.6 V while idle by a catch -> hv-CMOS inverters.
* Hysteresis: one VBN unit (10 uA) steered by the output to a tap 300 Ohm above the tail in one
* emitter leg or the other: +-10 uA * 300 Ohm, 6 mV by design (about 7 mV measured), rppd-tracking.
* Bias: VBN unit sink sg13_hv_nmos w=2u l=2u (10 uA), VBP unit source sg13_hv_pmos w=8u l=2u (10 uA).
*
* VCE rule: the npn collectors sit under hv-NMOS cascodes whose gate GC is built from the tail
* node T (a diode-connected npn13G2, an hv-NMOS diode and 25 kOhm x 10 uA), so the collector
* follows the input common mode: VCB +0.08 to +0.11 V and VCE 0.72 to 0.90 V at balance (idle
* levels from a transient of the channel, every corner); each collector keeps a 100 kOhm bleed to
* its emitter so that no cascode is ever cut off.
* Headroom at 3.0 V (review of the first cut, C2): with 120 fC the inputs swing to about 2.0 V
* (ss_hot) and GC runs into VDD. Wide cascodes (low VGS), GC's own low-overdrive PMOS source,
* 6.5 kOhm loads and a PMOS clamp across O1/O2 keep the conducting cascode saturated, so the
* largest forward VBC of the pair is 0.34 V (ss_hot; 0.80 V in the first cut at ss_cold).
* Levels at idle (tt / ss_cold / ff_hot, transient): BP 1.51 / 1.62 / 1.40 V, C1 1.61 / 1.70 /
* 1.51 V, T 0.68 / 0.69 / 0.68 V, O1 2.89 / 2.56 / 3.22 V, GC 2.63 / 2.84 / 2.40 V: at ss_cold
* GC's source has 0.16 V, in its knee, and GC stops a little under where T would put it.
* Current from VDD about 0.31 mA before the 1:1 mirrors, catch and threshold mirrors (benches/blocks/
* comp.sp, tt; about 0.08 mA more by design, not remeasured).
*
.subckt comp INP INN ITHP ITHN OUT VBN VBP VDD VSS

* ---- input filter, two RC sections: the channel's last noise filter (review of the core, E1)
XRIP INP FP VSS rppd w=2u l=15.2u      $ 2.0 kOhm series, first section
XRIN INN FN VSS rppd w=2u l=15.2u      $ matched to XRIP
XCIN FP FN cap_cmim w=16.3u l=16.3u    $ 0.40 pF differential: 2 ns with the bridge's 1 kOhm
XRIP2 FP BP VSS rppd w=1u l=15.5u     $ 4.0 kOhm series, second section
XRIN2 FN BN VSS rppd w=1u l=15.5u     $ matched to XRIP2
XCIN2 BP BN cap_cmim w=10u l=10u      $ 0.15 pF differential: 1.2 ns

* ---- input pair: 8 separate npn13G2 (Nx=1) a side, 7.7 uA each (62 uA a side at balance)
XQ1A C1 BP E1 VSS npn13G2 Nx=1         $ separate instances: the kit draws 10% area mismatch
XQ1B C1 BP E1 VSS npn13G2 Nx=1         $ per instance, so 8 a side give 1.3 mV pair sigma
XQ1C C1 BP E1 VSS npn13G2 Nx=1
XQ1D C1 BP E1 VSS npn13G2 Nx=1
XQ1E C1 BP E1 VSS npn13G2 Nx=1
XQ1F C1 BP E1 VSS npn13G2 Nx=1
XQ1G C1 BP E1 VSS npn13G2 Nx=1
XQ1H C1 BP E1 VSS npn13G2 Nx=1
XQ2A C2 BN E2 VSS npn13G2 Nx=1
XQ2B C2 BN E2 VSS npn13G2 Nx=1
XQ2C C2 BN E2 VSS npn13G2 Nx=1
XQ2D C2 BN E2 VSS npn13G2 Nx=1
XQ2E C2 BN E2 VSS npn13G2 Nx=1
XQ2F C2 BN E2 VSS npn13G2 Nx=1
XQ2G C2 BN E2 VSS npn13G2 Nx=1
XQ2H C2 BN E2 VSS npn13G2 Nx=1

* ---- emitter degeneration, 1.43 kOhm a side: the threshold's scale (1.75k put ss_hot at 2.30 fC)
XRE1A E1 H1 VSS rppd w=4u l=17.1u     $ 1.13 kOhm, emitter to hysteresis tap
XRE1B H1 T VSS rppd w=4u l=4.36u       $ 0.30 kOhm, tap to tail: 10 uA x 0.3k = 3 mV a side
XRE2A E2 H2 VSS rppd w=4u l=17.1u     $ 1.13 kOhm, matched to XRE1A
XRE2B H2 T VSS rppd w=4u l=4.36u       $ 0.30 kOhm, matched to XRE1B
XMT T VBN VSS VSS sg13_hv_nmos w=2u l=2u m=14   $ tail 140 uA (14 units): 10 uA from the GC branch, 16 uA of bleeds

* ---- threshold current. ITHN: pin -> 5k -> 3.9 pF -> 5k -> E2, as drawn out of E2. ITHP: pin ->
* 5k -> 3.9 pF into an NMOS diode over rppd, whose rhigh-degenerated copy feeds a PMOS diode over
* rppd, whose rhigh-degenerated copy pushes into E1 through 5k: x (rppd / rhigh)^2, 1 at tt. rhigh
* falls 30% more than rppd at ff_hot (bcs, and its -2300 ppm/K), so the threshold in charge holds
* against the passives there (review of the core, E1); 0.2 V of degeneration, wide devices
XRTP1 ITHP TP VSS rppd w=1u l=19.0u    $ 5 kOhm pin filter
XCTP TP VSS cap_cmim w=51u l=51u       $ 3.9 pF
XMT1 TP TP S0 VSS sg13_hv_nmos w=8u l=1u        $ NMOS diode
XRT1 S0 VSS VSS rppd w=0.5u l=48.4u    $ 25 kOhm rppd
XMT2 PD TP S1 VSS sg13_hv_nmos w=8u l=1u        $ x rppd / rhigh
XRT2 S1 VSS VSS rhigh w=1u l=16.8u     $ 25 kOhm rhigh
XCPD PD VDD cap_cmim w=26u l=26u       $ 1 pF
XRT3 VDD SC VSS rppd w=0.5u l=48.4u    $ 25 kOhm rppd
XMT3 PD PD SC VDD sg13_hv_pmos w=16u l=1u       $ PMOS diode
XRT4 VDD SD VSS rhigh w=1u l=16.8u     $ 25 kOhm rhigh
XMT4 TQ PD SD VDD sg13_hv_pmos w=16u l=1u       $ x rppd / rhigh again
XRTP2 TQ E1 VSS rppd w=1u l=19.0u      $ 5 kOhm
XRTN1 ITHN TN VSS rppd w=1u l=19.0u    $ 5 kOhm pin filter
XRTN2 TN E2 VSS rppd w=1u l=19.0u      $ 5 kOhm
XCTN TN VSS cap_cmim w=51u l=51u       $ 3.9 pF

* ---- hysteresis: one 10 uA unit steered to tap H2 (idle: threshold +3 mV) or H1 (fired: -3 mV)
XMH1 H1 F HS VSS sg13_hv_nmos w=2u l=0.45u      $ switch, on while fired (F high)
XMH2 H2 NB HS VSS sg13_hv_nmos w=2u l=0.45u     $ switch, on while idle (NB high)
XMHS HS VBN VSS VSS sg13_hv_nmos w=2u l=2u      $ 10 uA hysteresis current (one unit)

* ---- tracking cascode gate: GC = T + VBE + VGS + 10 uA x 25k
XMNG PG VBN VSS VSS sg13_hv_nmos w=2u l=2u      $ one VBN unit, 10 uA, into a local PMOS diode
XMPG PG PG VDD VDD sg13_hv_pmos w=32u l=2u      $ 4 x a VBP unit's width: overdrive about 0.2 V, not 0.41
XMPB GC PG VDD VDD sg13_hv_pmos w=32u l=2u      $ 10 uA for the GC stack; stays a source up to GC = VDD - 0.2 V
XRSH GC GX VSS rppd w=0.5u l=48.4u     $ 25 kOhm: 0.25 V; 35 kOhm left GC no room at ss_cold
XMDX GX GX GQ VSS sg13_hv_nmos w=6u l=0.5u      $ replica of the cascode VGS at the cascode's 1.7 uA/um
XQDX GQ GQ T VSS npn13G2 Nx=1          $ diode-connected replica of the input VBE (VCE = VBE)
XCGC GC T cap_cmim w=14u l=14u         $ 0.3 pF: GC follows T at signal speed
XMC1 O1 GC C1 VSS sg13_hv_nmos w=42u l=0.5u     $ cascode, 70 uA at balance (1.7 uA/um): low VGS
XMC2 O2 GC C2 VSS sg13_hv_nmos w=42u l=0.5u     $ cascode, matched
XRB1 C1 E1 VSS rppd w=0.5u l=194.8u   $ 100 kOhm collector-emitter keep-alive: 8 uA at balance, 12 uA cut off
XRB2 C2 E2 VSS rppd w=0.5u l=194.8u   $ matched; a resistor (0.2% sigma) rather than a 2% MOS unit bleed

* ---- loads: 70 uA x 6.5k = 0.46 V drop at balance; gain 6.5k / (1.75k + re) = 3.0
XRL1 VDD O1 VSS rppd w=2u l=49.9u      $ 6.5 kOhm load, side 1: 9 kOhm took O1 under the cascode with 120 fC
XRL2 VDD O2 VSS rppd w=2u l=49.9u      $ 6.5 kOhm load, side 2
* overload clamp: antiparallel diode-connected hv-PMOS (each in its own n-well on its source), 0.81 to
* 0.93 V across O1/O2 with 120 fC, off near the trip point; it holds the conducting side's load node
* within 0.60 to 0.71 V of its idle level (1.86 V at ss_hot, 1.63 V without it), so that its cascode
* stays saturated at VDD = 3.0 V (signoff sim stress, five corners)
XDO1 O1 O1 O2 O2 sg13_hv_pmos w=2u l=1u         $ w=2u l=1u: at w=4u l=0.45u one offset sample's
XDO2 O2 O2 O1 O1 sg13_hv_pmos w=2u l=1u         $ operating point failed (19 of 30 at tt)

* ---- second stage: hv-NMOS pair with hv-PMOS diode loads (gain gm_n/gm_p about 2, fast), 100 uA
XM3 D3 O1 S2 VSS sg13_hv_nmos w=20u l=1u        $ 50 uA; W x L = 20 um2: 2.2 mV pair sigma, /3.0 at the input
XM4 D4 O2 S2 VSS sg13_hv_nmos w=20u l=1u        $ matched
XMS2 S2 VBN VSS VSS sg13_hv_nmos w=2u l=2u m=10 $ tail 100 uA (10 units)
XMP3 D3 D3 VDD VDD sg13_hv_pmos w=20u l=1u      $ diode load, 50 uA at VSG about 1.1 V; L=1u for low CLM in the mirrors
XMP4 D4 D4 VDD VDD sg13_hv_pmos w=20u l=1u      $ diode load, matched

* ---- third stage: mirrors to a rail-to-rail current output Y (high while fired), 2 x 25 uA
XMP5 Y3 D3 VDD VDD sg13_hv_pmos w=20u l=1u      $ copies I(M3) 1:1 (50 uA)
XMN6 Y3 Y3 VSS VSS sg13_hv_nmos w=10u l=1u      $ NMOS mirror diode, 50 uA
XMN7 Y Y3 VSS VSS sg13_hv_nmos w=10u l=1u       $ sinks I(M3) at Y
XMP6 Y D4 VDD VDD sg13_hv_pmos w=20u l=1u       $ sources I(M4) at Y: Y rises when INP - INN passes the trip

* ---- Y catch: an NMOS follower holds Y near 0.6 V while idle, so that a fire swings Y 0.4 V to the
* inverter's trip rather than 0.9 V; off near the trip, so the static trip is the mirrors' balance
XMPC VC VBP VDD VDD sg13_hv_pmos w=8u l=2u      $ one VBP unit, 10 uA
XMNC VC VC VR0 VSS sg13_hv_nmos w=2u l=1u       $ replica of the catch's VGS
XRC0 VR0 VSS VSS rppd w=0.5u l=116u    $ 60 kOhm: 0.6 V
XMCL VDD VC Y VSS sg13_hv_nmos w=10u l=1u       $ catch, 5 x the replica for the idle 50 uA

* ---- hv-CMOS output
XI1N N1 Y VSS VSS sg13_hv_nmos w=4u l=0.45u    $ N1 low while fired; skewed, trips near 1.0 V = VGS(XMN6),
XI1P N1 Y VDD VDD sg13_hv_pmos w=1u l=0.4u     $ where the mirrors balance: no systematic offset
XI2N OUT N1 VSS VSS sg13_hv_nmos w=2u l=0.45u   $ OUT drives the one-shot input (about 20 fF)
XI2P OUT N1 VDD VDD sg13_hv_pmos w=4u l=0.4u
XI3N F N1 VSS VSS sg13_hv_nmos w=1u l=0.45u     $ F: hysteresis switch drive, high while fired
XI3P F N1 VDD VDD sg13_hv_pmos w=2u l=0.4u
XI4N NB F VSS VSS sg13_hv_nmos w=1u l=0.45u     $ NB: complement of F for the idle-side switch
XI4P NB F VDD VDD sg13_hv_pmos w=2u l=0.4u
CW1 OUT VSS 5f                          $ wire load, estimated: output route to the one-shot
.ends comp
