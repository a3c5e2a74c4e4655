.subckt modein MODE MODEI MODEB VDD VSS
* weak pull-down: an open pin counts
XPD MODE VDD VSS VSS sg13_hv_nmos w=0.5u l=60u   $ about 2.6 uA at 3.3 V
* input filter: 20 kOhm x 0.2 pF, 4 ns
XRF MODE MF VSS rppd w=0.5u l=38u                $ 20 kOhm
XCF MF VSS cap_cmim w=11u l=11u                  $ 0.2 pF
* two inverters, threshold near VDD/2
XI1N MODEB MF VSS VSS sg13_hv_nmos w=1u l=0.45u
XI1P MODEB MF VDD VDD sg13_hv_pmos w=2u l=0.4u
XI2N MODEI MODEB VSS VSS sg13_hv_nmos w=1u l=0.45u
XI2P MODEI MODEB VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends modein
