* comp: continuous-time comparator with hysteresis for Butrel.
* Fires (OUT high) while v(INP) - v(INN) exceeds the threshold 2 * ITH * RE (RE = 1.75 kOhm rppd
* per side, 3.5 mV per uA of ITH); ITH = 0 puts the trip point at zero differential input.
* Signal path: 2 ns RC integration -> degenerated npn13G2 pair (8 separate instances a side,
* common centroid in layout) with tracking hv-NMOS cascodes and rppd loads -> hv-NMOS pair with
* hv-PMOS diode loads -> hv-PMOS/hv-NMOS mirrors to a current output -> hv-CMOS inverters.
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
* Current from VDD about 0.31 mA (benches/blocks/comp.sp, tt).
*
.subckt comp INP INN ITHP ITHN OUT VBN VBP VDD VSS

* ---- input integration: (2 x 2k + 1k bridge) x 0.4 pF = 2 ns differential
XRIP INP BP VSS rppd w=2u l=15.2u      $ 2.0 kOhm series: with the 0.4 pF sets the 2 ns pole
XRIN INN BN VSS rppd w=2u l=15.2u      $ 2.0 kOhm, matched to XRIP
XCIN BP BN cap_cmim w=16.3u l=16.3u    $ 0.40 pF differential integration capacitor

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

* ---- emitter degeneration, 1.75 kOhm a side: threshold 2 x ITH x 1.75k = 3.5 mV/uA
XRE1A E1 H1 VSS rppd w=4u l=22.12u     $ 1.45 kOhm, emitter to hysteresis tap
XRE1B H1 T VSS rppd w=4u l=4.36u       $ 0.30 kOhm, tap to tail: 10 uA x 0.3k = 3 mV a side
XRE2A E2 H2 VSS rppd w=4u l=22.12u     $ 1.45 kOhm, matched to XRE1A
XRE2B H2 T VSS rppd w=4u l=4.36u       $ 0.30 kOhm, matched to XRE1B
XMT T VBN VSS VSS sg13_hv_nmos w=2u l=2u m=14   $ tail 140 uA (14 units): 10 uA from the GC branch, 16 uA of bleeds

* ---- threshold current: pin -> 5k -> 4 pF to VSS -> 5k -> emitter (7 MHz corner)
XRTP1 ITHP TP VSS rppd w=1u l=19.0u    $ 5 kOhm, first half of the ITHP filter
XRTP2 TP E1 VSS rppd w=1u l=19.0u      $ 5 kOhm, second half
XCTP TP VSS cap_cmim w=51u l=51u       $ 3.9 pF filter capacitor
XRTN1 ITHN TN VSS rppd w=1u l=19.0u    $ 5 kOhm, matched to the ITHP filter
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
XMP5 Y3 D3 VDD VDD sg13_hv_pmos w=10u l=1u      $ copies I(M3) 1:2 (25 uA): half the load on D3, Y
XMN6 Y3 Y3 VSS VSS sg13_hv_nmos w=5u l=1u       $ NMOS mirror diode, 25 uA; small: Y is the slow node
XMN7 Y Y3 VSS VSS sg13_hv_nmos w=5u l=1u        $ sinks I(M3) at Y
XMP6 Y D4 VDD VDD sg13_hv_pmos w=10u l=1u       $ sources I(M4) at Y: Y rises when INP - INN passes the trip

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
