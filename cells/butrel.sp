* Butrel: one channel, tube current in, a hit pulse out (the level above the leaf cells).
*
*  IN --+                                    floating restorer
*       +- dualpre - diffstage - shaper =+= C -+- bridge -+- C =+= comp - oneshot - HIT
*  IND -+    ^ rails                        (differential)  no DC path to VSS     ^ ITHP/ITHN
*        railfilt x2 <- VDD        bias <- IREF: tails, cascode gates, bridge current
*
* Pins (architecture, "Pins of butrel"): IN signal input, IND dummy input, VDD and VSS supply and
* analog ground, IREF 20 uA reference in, ITHP/ITHN differential threshold current, HIT output.
* Nets between blocks are named as in doc/interfaces.md; cmp_p and cmp_n are the comparator
* inputs that every fC figure reads.
*
* The leaf cells (bias, ptat, railfilt, dualpre, diffstage, shaper, blr, comp, oneshot, modein,
* leveldown, stretch) are listed in signoff/butrel.toml and supplied by signoff; benches include
* this file.

.subckt butrel IN IND VDD VSS IREF ITHP ITHN HIT MODE VDDD HITD
xbias   IREF vbn vbp vcp vcd VDD VSS bias
* PTAT unit-sink gate for the degenerated pairs of diffstage and shaper (their VBN port): their gain
* holds over temperature (review of the first cut, C3)
xptat   vbt VDD VSS ptat
* one RC-filtered rail a preamp, so the two loops see the same ripple (design review D3)
xrfs    VDD vrs VSS railfilt
xrfd    VDD vrd VSS railfilt
* each loop is closed here: SOS joined to FBS, SOD to FBD (the loop bench opens these joins)
xpre    IN IND sos sod sos sod pos pod vrs vrd vbn vbp vcp VDD VSS dualpre
xdiff   pos pod dp dn vbt vcd VDD VSS diffstage
xshp    dp dn shp shn vbt vcd VDD VSS shaper
xblr    shp shn cmp_p cmp_n vbn vbp VDD VSS blr
xcmp    cmp_p cmp_n ITHP ITHN fire vbn vbp VDD VSS comp
xos     fire hos VDD VSS oneshot
* charge mode: HIT = HOS OR the stretcher's busy (architecture, "Time-over-threshold mode")
xstr    fire hos pos pod modei vbn VDD VSS HIT stretch
* MODE pin: pull-down, filter, buffer
xmode   MODE modei modeb VDD VSS modein
* HIT for the 1.2 V logic
xld     HIT HITD VDDD VSS leveldown
* wire loads, estimated: 20 fF a net between blocks (about 100 um of Metal2 to 3 at 0.2 fF/um),
* 50 fF on the bias lines that run to every block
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
.ends butrel
