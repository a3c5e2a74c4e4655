* Written by benches/loop_cells.py from cells/blr.sp, cells/ptat.sp and cells/butrel.sp
* (make loop-cells); do not edit. Each cell with one gate moved to open a loop for Tian's
* method (benches/blr_cmloop.sp, benches/ptat_loop.sp; the preamps' joins for benches/loop.sp);
* every other device is the cell's own.

* blr_cmbreak: blr of cells/blr.sp, XC1 OUTP -> GP; XC2 OUTN -> GN
.subckt blr_cmbreak INP INN OUTP OUTN VBN VBP VDD VSS GP GN
XCCP OUTP INP cap_cmim w=72.98u l=72.98u
XCCN OUTN INN cap_cmim w=72.98u l=72.98u
XD1A T T OUTP VSS npn13G2 Nx=1
XD1B T T OUTP VSS npn13G2 Nx=1
XD1C T T OUTP VSS npn13G2 Nx=1
XD1D T T OUTP VSS npn13G2 Nx=1
XD2A T T OUTN VSS npn13G2 Nx=1
XD2B T T OUTN VSS npn13G2 Nx=1
XD2C T T OUTN VSS npn13G2 Nx=1
XD2D T T OUTN VSS npn13G2 Nx=1
XD3A OUTP OUTP B VSS npn13G2 Nx=1
XD3B OUTP OUTP B VSS npn13G2 Nx=1
XD3C OUTP OUTP B VSS npn13G2 Nx=1
XD3D OUTP OUTP B VSS npn13G2 Nx=1
XD4A OUTN OUTN B VSS npn13G2 Nx=1
XD4B OUTN OUTN B VSS npn13G2 Nx=1
XD4C OUTN OUTN B VSS npn13G2 Nx=1
XD4D OUTN OUTN B VSS npn13G2 Nx=1
XSA DA OUTN SS VSS sg13_hv_nmos w=10u l=0.5u
XSB VDD OUTP SS VSS sg13_hv_nmos w=20u l=0.5u
XST SS VBN VSS VSS sg13_hv_nmos w=2u l=2u m=4
XSAD VDD OUTP SSD VSS sg13_hv_nmos w=10u l=0.5u
XSBD VDD OUTN SSD VSS sg13_hv_nmos w=20u l=0.5u
XSTD SSD VBN VSS VSS sg13_hv_nmos w=2u l=2u m=4
XPD DA DA VDD VDD sg13_hv_pmos w=2u l=0.5u m=1
XPS T DA VDD VDD sg13_hv_pmos w=2u l=0.5u m=3
XPN NA DA VDD VDD sg13_hv_pmos w=2u l=0.5u m=1
XND NA NA VSS VSS sg13_hv_nmos w=1u l=0.5u m=1
XNS B NA VSS VSS sg13_hv_nmos w=1u l=0.5u m=3
XPR VRC VBP VDD VDD sg13_hv_pmos w=8u l=2u m=2
XRR VRC VSS VSS rppd w=0.5u l=155.42u
XCRC VRC VSS cap_cmim w=25.77u l=25.77u
XC1 DC GP SC VSS sg13_hv_nmos w=2u l=4u
XC2 DC GN SC VSS sg13_hv_nmos w=2u l=4u
XCR DR VRC SC VSS sg13_hv_nmos w=4u l=4u
XCT SC VBN VSS VSS sg13_hv_nmos w=2u l=2u m=1
XPCD DC DC VDD VDD sg13_hv_pmos w=2u l=0.5u m=1
XPCN NC DC VDD VDD sg13_hv_pmos w=2u l=0.5u m=1
XNCD NC NC VSS VSS sg13_hv_nmos w=1u l=0.5u m=1
XRNF NC NF VSS rppd w=0.5u l=194.34u
XCNF NF VSS cap_cmim w=36.46u l=36.46u
XNCS B NF VSS VSS sg13_hv_nmos w=1u l=0.5u m=1
XPRD DR DR VDD VDD sg13_hv_pmos w=2u l=0.5u m=1
XRPF DR PF VSS rppd w=0.5u l=194.34u
XCPF PF VDD cap_cmim w=36.46u l=36.46u
XPRS T PF VDD VDD sg13_hv_pmos w=2u l=0.5u m=1
CWT T VSS 20f
CWB B VSS 20f
.ends blr_cmbreak

* ptat_break: ptat of cells/ptat.sp, XP1 D -> DB
.subckt ptat_break VBT VDD VSS D DB
XQA1 A A VSS VSS npn13G2 Nx=1 selft=0          $ 8 separate instances, one mismatch draw each: 0.9 mV
XQA2 A A VSS VSS npn13G2 Nx=1 selft=0
XQA3 A A VSS VSS npn13G2 Nx=1 selft=0
XQA4 A A VSS VSS npn13G2 Nx=1 selft=0
XQA5 A A VSS VSS npn13G2 Nx=1 selft=0
XQA6 A A VSS VSS npn13G2 Nx=1 selft=0
XQA7 A A VSS VSS npn13G2 Nx=1 selft=0
XQA8 A A VSS VSS npn13G2 Nx=1 selft=0
XQB1 QB QB VSS VSS npn13G2 Nx=10 selft=0       $ 16 x Nx=10: area ratio 20, VT ln 20; 0.65 mV
XQB2 QB QB VSS VSS npn13G2 Nx=10 selft=0
XQB3 QB QB VSS VSS npn13G2 Nx=10 selft=0
XQB4 QB QB VSS VSS npn13G2 Nx=10 selft=0
XQB5 QB QB VSS VSS npn13G2 Nx=10 selft=0
XQB6 QB QB VSS VSS npn13G2 Nx=10 selft=0
XQB7 QB QB VSS VSS npn13G2 Nx=10 selft=0
XQB8 QB QB VSS VSS npn13G2 Nx=10 selft=0
XQB9 QB QB VSS VSS npn13G2 Nx=10 selft=0
XQB10 QB QB VSS VSS npn13G2 Nx=10 selft=0
XQB11 QB QB VSS VSS npn13G2 Nx=10 selft=0
XQB12 QB QB VSS VSS npn13G2 Nx=10 selft=0
XQB13 QB QB VSS VSS npn13G2 Nx=10 selft=0
XQB14 QB QB VSS VSS npn13G2 Nx=10 selft=0
XQB15 QB QB VSS VSS npn13G2 Nx=10 selft=0
XQB16 QB QB VSS VSS npn13G2 Nx=10 selft=0
XR B QB VSS rppd w=2u l=65.3u           $ 8.5 kOhm: 9.5 uA a branch at 27 C, a VBN unit's current at tt (set in simulation)
XNA G G A VSS sg13_hv_nmos w=48u l=8u   $ equal VGS holds A = B; 384 um2: 0.36 mV sigma a device
XNB D G B VSS sg13_hv_nmos w=48u l=8u   $ matched to XNA (same source level, same body effect)
XP1 G DB VDD VDD sg13_hv_pmos w=16u l=4u  $ mirror at a VBP unit's density (VSG about 1.1 V); l=4u: 1.3% over 3.0 to 3.6 V
XP2 D D VDD VDD sg13_hv_pmos w=16u l=4u $ diode on the resistor's side
XP3 TD D VDD VDD sg13_hv_pmos w=16u l=4u $ copy 1, 9.5 uA at 27 C
XP4 TD D VDD VDD sg13_hv_pmos w=16u l=4u $ copy 2
XP5 TD D VDD VDD sg13_hv_pmos w=16u l=4u $ copy 3
XP6 TD D VDD VDD sg13_hv_pmos w=16u l=4u $ copy 4
XN1 TD TD VSS VSS sg13_hv_nmos w=2u l=2u $ diode units, each the size of a VBN unit sink
XN2 TD TD VSS VSS sg13_hv_nmos w=2u l=2u
XN3 TD TD VSS VSS sg13_hv_nmos w=2u l=2u
XN4 TD TD VSS VSS sg13_hv_nmos w=2u l=2u
XRF TD VBT VSS rppd w=0.5u l=100u       $ 51 kOhm, with XCF 0.8 MHz, as on VBN
XCF VBT VSS cap_cmim w=50u l=50u        $ 3.75 pF
XS1 ST VSS VDD VDD sg13_hv_pmos w=0.5u l=40u $ weak pull-up, about 1 uA
XS2 ST VBT VSS VSS sg13_hv_nmos w=2u l=2u    $ sinks a unit's 10 uA once VBT is up: ST low
XS3 D ST VSS VSS sg13_hv_nmos w=2u l=2u      $ pulls D down while ST is high; off (VGS 0) once running
.ends ptat_break

* butrel_cmloop: butrel of cells/butrel.sp, xblr blr -> blr_cmbreak, +gp, +gn
.subckt butrel_cmloop IN IND VDD VSS IREF ITHP ITHN HIT MODE VDDD HITD cmp_p cmp_n gp gn
xbias   IREF vbn vbp vcp vcd VDD VSS bias
xptat   vbt VDD VSS ptat
xrfs    VDD vrs VSS railfilt
xrfd    VDD vrd VSS railfilt
xpre    IN IND sos sod sos sod pos pod vrs vrd vbn vbp vcp VDD VSS dualpre
xdiff   pos pod dp dn vbt vcd VDD VSS diffstage
xshp    dp dn shp shn vbt vcd VDD VSS shaper
xblr shp shn cmp_p cmp_n vbn vbp VDD VSS gp gn blr_cmbreak
xcmp    cmp_p cmp_n ITHP ITHN fire vbn vbp VDD VSS comp
xos     fire hos VDD VSS oneshot
xstr    fire hos pos pod modei vbn VDD VSS HIT stretch
xmode   MODE modei modeb VDD VSS modein
xld     HIT HITD VDDD VSS leveldown
cw1 pos VSS 20f
cw2 pod VSS 20f
cw3 dp VSS 20f
cw4 dn VSS 20f
cw5 shp VSS 20f
cw6 shn VSS 20f
cw7 cmp_p VSS 20f
cw8 cmp_n VSS 20f
cw9 fire VSS 20f
cw10 vbn VSS 50f
cw11 vbp VDD 50f
cw12 vcd VSS 50f
cw13 vbt VSS 50f
cw14 hos VSS 20f
.ends butrel_cmloop

* butrel_ptatloop: butrel of cells/butrel.sp, xptat ptat -> ptat_break, +ptd, +ptdb
.subckt butrel_ptatloop IN IND VDD VSS IREF ITHP ITHN HIT MODE VDDD HITD ptd ptdb
xbias   IREF vbn vbp vcp vcd VDD VSS bias
xptat vbt VDD VSS ptd ptdb ptat_break
xrfs    VDD vrs VSS railfilt
xrfd    VDD vrd VSS railfilt
xpre    IN IND sos sod sos sod pos pod vrs vrd vbn vbp vcp VDD VSS dualpre
xdiff   pos pod dp dn vbt vcd VDD VSS diffstage
xshp    dp dn shp shn vbt vcd VDD VSS shaper
xblr    shp shn cmp_p cmp_n vbn vbp VDD VSS blr
xcmp    cmp_p cmp_n ITHP ITHN fire vbn vbp VDD VSS comp
xos     fire hos VDD VSS oneshot
xstr    fire hos pos pod modei vbn VDD VSS HIT stretch
xmode   MODE modei modeb VDD VSS modein
xld     HIT HITD VDDD VSS leveldown
cw1 pos VSS 20f
cw2 pod VSS 20f
cw3 dp VSS 20f
cw4 dn VSS 20f
cw5 shp VSS 20f
cw6 shn VSS 20f
cw7 cmp_p VSS 20f
cw8 cmp_n VSS 20f
cw9 fire VSS 20f
cw10 vbn VSS 50f
cw11 vbp VDD 50f
cw12 vcd VSS 50f
cw13 vbt VSS 50f
cw14 hos VSS 20f
.ends butrel_ptatloop

* butrel_preloop: butrel of cells/butrel.sp, xpre sos -> fbs, sod -> fbd
.subckt butrel_preloop IN IND VDD VSS IREF ITHP ITHN HIT MODE VDDD HITD sos sod fbs fbd
xbias   IREF vbn vbp vcp vcd VDD VSS bias
xptat   vbt VDD VSS ptat
xrfs    VDD vrs VSS railfilt
xrfd    VDD vrd VSS railfilt
xpre IN IND sos sod fbs fbd pos pod vrs vrd vbn vbp vcp VDD VSS dualpre
xdiff   pos pod dp dn vbt vcd VDD VSS diffstage
xshp    dp dn shp shn vbt vcd VDD VSS shaper
xblr    shp shn cmp_p cmp_n vbn vbp VDD VSS blr
xcmp    cmp_p cmp_n ITHP ITHN fire vbn vbp VDD VSS comp
xos     fire hos VDD VSS oneshot
xstr    fire hos pos pod modei vbn VDD VSS HIT stretch
xmode   MODE modei modeb VDD VSS modein
xld     HIT HITD VDDD VSS leveldown
cw1 pos VSS 20f
cw2 pod VSS 20f
cw3 dp VSS 20f
cw4 dn VSS 20f
cw5 shp VSS 20f
cw6 shn VSS 20f
cw7 cmp_p VSS 20f
cw8 cmp_n VSS 20f
cw9 fire VSS 20f
cw10 vbn VSS 50f
cw11 vbp VDD 50f
cw12 vcd VSS 50f
cw13 vbt VSS 50f
cw14 hos VSS 20f
.ends butrel_preloop
