Butrel shaper block bench: a diffstage-like source in, the restorer and 1 pF per side as its load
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
* the pairs' PTAT line VBT from the ptat cell itself (as butrel.sp joins it)
XPT vbt vdd vss ptat
* VCD: 2.63 V (the bias cell's at tt) through 10 kOhm
VCDS vcds 0 2.63
RCD vcds vcd 10k
* diffstage stand-in: Thevenin VDD - 0.63 V +- q x (tube current of 1 fC in 8 ns) x 4 kOhm (gain 2
* split over the two legs), after a 1.5 ns preamp filter (300 Ohm, 5 pF), then the diffstage's
* output impedance: its 3 kOhm load with 0.58 pF across it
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
.param q=20
BSP sp vdd V = -0.63 + min({q}*v(unit), 0.6)
BSN sn vdd V = -0.63 - min({q}*v(unit), 0.6)
RFP sp fp 300
CFP fp vdd 5p
RFN sn fn 300
CFN fn vdd 5p
RLP fp inp 3k
CLP inp vdd 0.58p
RLN fn inn 3k
CLN inn vdd 0.58p
VMSH vdd vdd_sh 0
XSH inp inn shp shn vbt vcd vdd_sh vss shaper
* load: the restorer and the comparator's 1 pF per side
XBLR shp shn cmpp cmpn vbn vbp vdd vss blr
CCP cmpp vss 1p
CCN cmpn vss 1p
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
  save v(shp) v(shn) v(inp) v(inn) i(vmsh) v(xsh.vref) v(xsh.o3p) v(xsh.o1p) v(xsh.o2p) v(xsh.k1a) v(xsh.e1a) v(xsh.k1b) v(xsh.e1b) v(xsh.k2a) v(xsh.e2a) v(xsh.k2b) v(xsh.e2b) v(xsh.k3a) v(xsh.e3a) v(xsh.k3b) v(xsh.e3b) v(xsh.o1p) v(xsh.o1n) v(xsh.o1n) v(xsh.o1p) v(xsh.o2p) v(xsh.o2n) v(xsh.o2n) v(xsh.o2p) v(xsh.xp) v(xsh.xn) v(xsh.yp) v(xsh.yn) v(xsh.zp) v(xsh.zn)
  tran 0.05n 460n 0 0.25n
  let vo = v(shp)-v(shn)
  meas tran base avg vo from=30n to=49n
  meas tran pk max vo from=50n to=150n
  meas tran tpk max_at vo from=50n to=150n
  let peak = pk-base
  let tpeak = tpk-50n
  let gain_mv_fc = 1e3*peak/$qq
  echo "q = $qq fC"
  print peak gain_mv_fc tpeak
  if $qq = 2
    set g2v = "$&gain_mv_fc"
  end
  if $qq = 20
    meas tran r40_20 find vo at=90n
    let r40_20_pct = 100*(r40_20-base)/peak
    print r40_20_pct
  end
  if $qq = 120
    let vr = vo-base
    meas tran r40 find vr at=90n
    meas tran rmax max vr from=90n to=450n
    meas tran rmin min vr from=55n to=450n
    let r40_fc = 1e3*r40/$g2v
    let undershoot = -rmin
    let undershoot_fc = 1e3*undershoot/$g2v
    print r40 r40_fc rmax undershoot undershoot_fc
    meas tran i_shaper avg i(vmsh) from=30n to=49n
    meas tran v_out find v(shp) at=45n
    meas tran v_ref find v(xsh.vref) at=45n
    meas tran v_o1 find v(xsh.o1p) at=45n
    meas tran v_o3 find v(xsh.o3p) at=45n
    meas tran v_k1 find v(xsh.k1a) at=45n
    meas tran v_e1 find v(xsh.e1a) at=45n
    meas tran v_k3 find v(xsh.k3a) at=45n
    meas tran v_e3 find v(xsh.e3a) at=45n
    wrdata sh120.txt vr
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
  let x = vecmax(abs(v(xsh.k3a)-v(xsh.e3a)))
  if x > vcemax
    let vcemax = x
    set vcename = xsh.q3a
  end
  let x = vecmax(abs(v(xsh.k3b)-v(xsh.e3b)))
  if x > vcemax
    let vcemax = x
    set vcename = xsh.q3b
  end
  let x = vecmax(abs(v(xsh.o1p)-v(xsh.o1n)))
  if x > vcemax
    let vcemax = x
    set vcename = xsh.dc1a
  end
  let x = vecmax(abs(v(xsh.o1n)-v(xsh.o1p)))
  if x > vcemax
    let vcemax = x
    set vcename = xsh.dc1b
  end
  let x = vecmax(abs(v(xsh.o2p)-v(xsh.o2n)))
  if x > vcemax
    let vcemax = x
    set vcename = xsh.dc2a
  end
  let x = vecmax(abs(v(xsh.o2n)-v(xsh.o2p)))
  if x > vcemax
    let vcemax = x
    set vcename = xsh.dc2b
  end
  let x = vecmax(v(xsh.e1a)-v(xsh.xp))
  if x > vbrmax
    let vbrmax = x
    set vbrname = xsh.q1a
  end
  let x = vecmax(v(xsh.e1b)-v(xsh.xn))
  if x > vbrmax
    let vbrmax = x
    set vbrname = xsh.q1b
  end
  let x = vecmax(v(xsh.e2a)-v(xsh.yp))
  if x > vbrmax
    let vbrmax = x
    set vbrname = xsh.q2a
  end
  let x = vecmax(v(xsh.e2b)-v(xsh.yn))
  if x > vbrmax
    let vbrmax = x
    set vbrname = xsh.q2b
  end
  let x = vecmax(v(xsh.e3a)-v(xsh.zp))
  if x > vbrmax
    let vbrmax = x
    set vbrname = xsh.q3a
  end
  let x = vecmax(v(xsh.e3b)-v(xsh.zn))
  if x > vbrmax
    let vbrmax = x
    set vbrname = xsh.q3b
  end
end
echo "vce_max = $&vcemax ($vcename, all runs)"
echo "vbe_rev_max = $&vbrmax ($vbrname, all runs)"
.endc
.end
