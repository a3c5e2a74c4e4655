Butrel blr block bench: diffstage -> shaper -> blr chain, comparator inputs loaded by 1 pF each
* Run: python3 benches/blocks/run.py blr --corner CORNER. For 2, 20, 120 and 1200 fC pulses: gain and
* peaking at the comparator inputs; after 120 fC the residual and undershoot, the bridge current at
* baseline, its least in the signal's polarity and its largest once the signal reverses; the largest
* |VCE| and reverse VBE of the chain's npn13G2.
* supply and ground pins through 1 Ohm from bench sources
VDDS vdds 0 {vdd}
RVDD vdds vdd 1
VSSS vsss 0 0
RVSS vsss vss 1
* bias stand-ins: VBN a diode-connected unit hv-NMOS fed 10 uA (Thevenin 11.05 V through 1 MOhm || 1 pF)
VBNS vbns 0 11.05
RBN vbns vbn 1MEG
CBN vbns vbn 1p
XBN vbn vbn vss vss sg13_hv_nmos w=2u l=2u
* VBP a diode-connected unit hv-PMOS on VDD drawing 10 uA through 1 MOhm || 1 pF
VBPS vbps 0 {vdd-1.07-10}
RBP vbp vbps 1MEG
CBP vbp vbps 1p
XBP vbp vbp vdd vdd sg13_hv_pmos w=8u l=2u
* VCD: 2.4 V through 10 kOhm
VCDS vcds 0 2.4
RCD vcds vcd 10k
* preamp stand-ins: POS = 1.6 V + q x (tube current of 1 fC in its first 8 ns) x 4 kOhm,
* clipped at 1.0 V above baseline (the preamp's range), through 300 Ohm with 5 pF (1.5 ns);
* POD = 1.6 V through the same network
VUNIT unit 0 PWL(
+ 0n 0m 50n 0m 50.2n 1.5171m 50.4n 1.3003m 50.42n 1.2855m 50.43n 1.2704m 50.45n 1.255m
+ 50.47n 1.2395m 50.49n 1.2237m 50.51n 1.2077m 50.53n 1.1914m 50.55n 1.175m 50.57n 1.1584m
+ 50.59n 1.1416m 50.62n 1.1246m 50.64n 1.1075m 50.67n 1.0902m 50.7n 1.0728m 50.73n 1.0553m
+ 50.75n 1.0376m 50.78n 1.0199m 50.82n 1.0021m 50.85n 0.98417m 50.88n 0.96622m 50.92n 0.94822m
+ 50.96n 0.93019m 51n 0.91214m 51.04n 0.8941m 51.08n 0.87606m 51.12n 0.85805m 51.17n 0.84009m
+ 51.21n 0.82218m 51.26n 0.80433m 51.31n 0.78657m 51.37n 0.76891m 51.42n 0.75135m
+ 51.48n 0.73391m 51.54n 0.71661m 51.6n 0.69945m 51.67n 0.68245m 51.74n 0.66562m
+ 51.81n 0.64897m 51.88n 0.6325m 51.95n 0.61623m 52.03n 0.60017m 52.12n 0.58433m 52.2n 0.5687m
+ 52.29n 0.55331m 52.38n 0.53816m 52.48n 0.52325m 52.58n 0.50859m 52.68n 0.49418m
+ 52.79n 0.48003m 52.91n 0.46615m 53.02n 0.45253m 53.15n 0.43918m 53.27n 0.4261m 53.4n 0.4133m
+ 53.54n 0.40076m 53.69n 0.38851m 53.83n 0.37653m 53.99n 0.36482m 54.15n 0.35339m
+ 54.32n 0.34223m 54.49n 0.33135m 54.68n 0.32073m 54.87n 0.31039m 55.06n 0.30031m
+ 55.27n 0.2905m 55.48n 0.28095m 55.7n 0.27165m 55.93n 0.26262m 56.17n 0.25383m 56.42n 0.24529m
+ 56.68n 0.23699m 56.95n 0.22894m 57.23n 0.22112m 57.53n 0.21353m 57.83n 0.20617m
+ 58.15n 0.19903m 58.48n 0.19211m 58.82n 0.1854m 59.18n 0.1789m 59.55n 0.1726m 59.93n 0.1665m
+ 60.34n 0.1606m 60.75n 0.15489m 61.19n 0.14936m 61.64n 0.14401m 62.11n 0.13884m 62.6n 0.13384m
+ 63.11n 0.129m 63.64n 0.12433m 64.19n 0.11981m 64.77n 0.11545m 65.37n 0.11124m 65.99n 0.10717m
+ 66.63n 0.10324m 67.31n 0.099441m 68.01n 0.095778m 68.74n 0.092243m 69.49n 0.088832m
+ 70.28n 0.08554m 71.1n 0.082365m 71.96n 0.079302m 72.84n 0.076348m 73.77n 0.073499m
+ 74.73n 0.070752m 75.73n 0.068104m 76.77n 0.065552m 77.85n 0.063091m 78.98n 0.06072m
+ 80.15n 0.058435m 81.37n 0.056233m 82.64n 0.054112m 83.96n 0.052068m 85.34n 0.050099m
+ 86.77n 0.048203m 88.25n 0.046377m 89.8n 0.044618m 91.41n 0.042924m 93.09n 0.041293m
+ 94.83n 0.039722m 96.64n 0.03821m 98.53n 0.036755m 100.5n 0.035353m 102.5n 0.034004m
+ 104.7n 0.032706m 106.9n 0.031456m 109.2n 0.030254m 111.6n 0.029096m 114.1n 0.027982m
+ 116.6n 0.02691m 119.3n 0.025879m 122.2n 0.024887m 125.1n 0.023932m 128.1n 0.023013m
+ 131.3n 0.022129m 134.6n 0.021279m 138n 0.020461m 141.5n 0.019674m 145.2n 0.018917m
+ 149.1n 0.018189m 153.1n 0.017488m 157.3n 0.016815m 161.6n 0.016167m 166.1n 0.015543m
+ 170.8n 0.014944m 175.7n 0.014368m 180.8n 0.013813m 186.1n 0.01328m 191.6n 0.012767m
+ 197.3n 0.012274m 203.3n 0.0118m 209.5n 0.011344m 215.9n 0.010906m 222.6n 0.010484m
+ 229.6n 0.010079m 236.9n 0.009689m 244.5n 0.0093142m 252.3n 0.0089538m 260.5n 0.0086073m
+ 269n 0.0082742m 277.9n 0.0079539m 287.1n 0.0076459m 296.7n 0.0073499m 306.7n 0.0070652m
+ 317.1n 0.0067915m 327.9n 0.0065284m 339.1n 0.0062755m 350.8n 0.0060323m 363n 0.0057985m
+ 375.6n 0.0055737m 388.8n 0.0053576m 402.5n 0.0051499m 416.8n 0.0049502m 431.6n 0.0047583m
+ 447n 0.0045737m 463.1n 0.0043963m 479.8n 0.0042258m 497.2n 0.0040619m 515.3n 0.0039043m
+ 534.1n 0.0037528m 553.7n 0.0036072m 574.1n 0.0034672m 595.3n 0.0033326m 617.3n 0.0032033m
+ 640.3n 0.0030789m 664.1n 0.0029594m 689n 0.0028445m 714.8n 0.0027341m 741.7n 0.0026279m
+ 769.7n 0.0025259m 798.8n 0.0024278m 829.1n 0.0023336m 860.6n 0.0022429m 893.4n 0.0021558m
+ 927.6n 0.0020721m 963.1n 0.0019916m 1000n 0.0019143m)
BSIG sig vss V = 1.6 + min({q}*v(unit), 1.0)
RPS sig pos 300
CPS pos vss 5p
VPD podsrc vss 1.6
RPD podsrc pod 300
CPD pod vss 5p

.param q=2
* per-cell supply ammeters
VMDS vdd vdd_ds 0
VMSH vdd vdd_sh 0
VMBL vdd vdd_bl 0
XDS pos pod dp dn vbn vcd vdd_ds vss diffstage
XSH dp dn shp shn vbn vcd vdd_sh vss shaper
XBLR shp shn cmpp cmpn vbn vbp vdd_bl vss blr
* comparator inputs: 1 pF each to VSS
CLP cmpp vss 1p
CLN cmpn vss 1p
.option method=gear reltol=1e-4
.control
set noaskquit
let vcemax = 0
set vcename = none
let vbrmax = -10
set vbrname = none
foreach qq 2 20 120 1200
  alterparam q = $qq
  reset
  save v(cmpp) v(cmpn) v(shp) v(shn) v(dp) v(dn) v(pos) v(pod) i(vmds) i(vmsh) i(vmbl) i(vdds) v(vdds) v(vdd)
  save v(xblr.t) v(xblr.b) v(xsh.vref) v(xsh.xp) v(xsh.xn) v(xsh.yp) v(xsh.yn) v(xsh.o1p) v(xsh.o1n) v(xsh.o2p) v(xsh.o2n)
  save v(xds.c1) v(xds.c2) v(xds.e1) v(xds.e2) v(xsh.k1a) v(xsh.k1b) v(xsh.e1a) v(xsh.e1b) v(xsh.k2a) v(xsh.k2b) v(xsh.e2a) v(xsh.e2b)
  save @q.xblr.xd1a.qnpn13g2[ie] @q.xblr.xd2a.qnpn13g2[ie] @q.xblr.xd3a.qnpn13g2[ie] @q.xblr.xd4a.qnpn13g2[ie]
  tran 0.05n 460n 0 0.25n
  let vd = v(cmpp)-v(cmpn)
  let id1 = -4*@q.xblr.xd1a.qnpn13g2[ie]
  let id2 = -4*@q.xblr.xd2a.qnpn13g2[ie]
  let id3 = -4*@q.xblr.xd3a.qnpn13g2[ie]
  let id4 = -4*@q.xblr.xd4a.qnpn13g2[ie]
  meas tran base avg vd from=30n to=49n
  meas tran pk max vd from=50n to=150n
  meas tran tpk max_at vd from=50n to=150n
  meas tran lo min vd from=55n to=460n
  let gain = (pk-base)/$qq
  let tpeak = tpk-50n
  echo "q = $qq fC"
  print base gain tpeak
  let shd = v(shp)-v(shn)
  meas tran shbase avg shd from=30n to=49n
  meas tran shpk max shd from=50n to=150n
  let shpeak = shpk-shbase
  print shpeak
  if $qq = 2
    set g2v = "$&gain"
  end
  if $qq = 120
    let vres = vd - base
    meas tran rmax max vres from=90n to=450n
    meas tran rmin min vres from=90n to=450n
    let residual = rmax
    if abs(rmin) > rmax
      let residual = rmin
    end
    let undershoot = base - lo
    let residual_fc = residual/$g2v
    let undershoot_fc = undershoot/$g2v
    print residual residual_fc undershoot undershoot_fc
    let shdd = v(shp)-v(shn)
    wrdata blr120.txt vd shdd id1 id2 id3 id4 v(xblr.t) v(xblr.b)
    meas tran id1_base avg id1 from=30n to=49n
    meas tran id2_base avg id2 from=30n to=49n
    meas tran id3_base avg id3 from=30n to=49n
    meas tran id4_base avg id4 from=30n to=49n
    let ibr = id1+id2
    meas tran ibridge_min min ibr from=52n to=65n
    meas tran ibridge_max max ibr from=60n to=300n
    meas tran id2_atpeak find id2 at=$&tpk
    meas tran id3_atpeak find id3 at=$&tpk
    meas tran id1_max max id1 from=60n to=300n
    meas tran id4_max max id4 from=60n to=300n
    meas tran ivdd avg i(vdds) from=30n to=49n
    meas tran ids avg i(vmds) from=30n to=49n
    meas tran ish avg i(vmsh) from=30n to=49n
    meas tran ibl avg i(vmbl) from=30n to=49n
    meas tran vsup avg v(vdds) from=30n to=49n
    let power_mw = -ivdd*vsup*1e3
    print power_mw
    let ibase_ua = (id1_base+id2_base)*1e6
    let ioff_ua = ibridge_min*1e6
    let irev_ua = ibridge_max*1e6
    let rev_ratio = irev_ua/ibase_ua
    echo "bridge current (uA, into T): baseline $&ibase_ua, least in the signal's polarity $&ioff_ua, largest from 10 to 250 ns after it $&irev_ua, $&rev_ratio x baseline"
    meas tran vcmpp find v(cmpp) at=45n
    meas tran vcmpn find v(cmpn) at=45n
    meas tran vshp find v(shp) at=45n
    meas tran vdp find v(dp) at=45n
    meas tran vt find v(xblr.t) at=45n
    meas tran vb find v(xblr.b) at=45n
    meas tran vref find v(xsh.vref) at=45n
    meas tran vo1 find v(xsh.o1p) at=45n
    meas tran vo2 find v(xsh.o2p) at=45n
    meas tran vcds find v(xds.c1) at=45n
    meas tran veds find v(xds.e1) at=45n
    meas tran vk1 find v(xsh.k1a) at=45n
    meas tran ve1 find v(xsh.e1a) at=45n
    meas tran vk2 find v(xsh.k2a) at=45n
    meas tran ve2 find v(xsh.e2a) at=45n
  end
  let x = vecmax(abs(v(xds.c1)-v(xds.e1)))
  if x > vcemax
    let vcemax = x
    set vcename = xds.q1
  end
  let x = vecmax(abs(v(xds.c2)-v(xds.e2)))
  if x > vcemax
    let vcemax = x
    set vcename = xds.q2
  end
  let x = vecmax(abs(v(xsh.k1a)-v(xsh.e1a)))
  if x > vcemax
    let vcemax = x
    set vcename = xsh.q1a
  end
  let x = vecmax(abs(v(xsh.k1b)-v(xsh.e1b)))
  if x > vcemax
    let vcemax = x
    set vcename = xsh.q1b
  end
  let x = vecmax(abs(v(xsh.k2a)-v(xsh.e2a)))
  if x > vcemax
    let vcemax = x
    set vcename = xsh.q2a
  end
  let x = vecmax(abs(v(xsh.k2b)-v(xsh.e2b)))
  if x > vcemax
    let vcemax = x
    set vcename = xsh.q2b
  end
  let x = vecmax(abs(v(xsh.o1p)-v(xsh.o1n)))
  if x > vcemax
    let vcemax = x
    set vcename = xsh.dc1
  end
  let x = vecmax(abs(v(xsh.o1n)-v(xsh.o1p)))
  if x > vcemax
    let vcemax = x
    set vcename = xsh.dc2
  end
  let x = vecmax(abs(v(xblr.t)-v(cmpp)))
  if x > vcemax
    let vcemax = x
    set vcename = xblr.d1
  end
  let x = vecmax(abs(v(xblr.t)-v(cmpn)))
  if x > vcemax
    let vcemax = x
    set vcename = xblr.d2
  end
  let x = vecmax(abs(v(cmpp)-v(xblr.b)))
  if x > vcemax
    let vcemax = x
    set vcename = xblr.d3
  end
  let x = vecmax(abs(v(cmpn)-v(xblr.b)))
  if x > vcemax
    let vcemax = x
    set vcename = xblr.d4
  end
  if $qq = 1200
  let x = vecmax(v(cmpp)-v(xblr.t))
  if x > vbrmax
    let vbrmax = x
    set vbrname = xblr.d1
  end
  let x = vecmax(v(cmpn)-v(xblr.t))
  if x > vbrmax
    let vbrmax = x
    set vbrname = xblr.d2
  end
  let x = vecmax(v(xblr.b)-v(cmpp))
  if x > vbrmax
    let vbrmax = x
    set vbrname = xblr.d3
  end
  let x = vecmax(v(xblr.b)-v(cmpn))
  if x > vbrmax
    let vbrmax = x
    set vbrname = xblr.d4
  end
  end
end
echo "vce_max = $&vcemax ($vcename, all runs)"
echo "vbe_rev_max_bridge = $&vbrmax ($vbrname, 1.2 pC run)"
.endc
.end
