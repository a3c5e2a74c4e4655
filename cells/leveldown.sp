.subckt leveldown IN OUT VDDD VSS
* first inverter on VDDD, gate from 3.3 V: PMOS off at VGS +2.1 V, hv gates stand 3.6 V
XI1N OB IN VSS VSS sg13_hv_nmos w=1u l=0.45u
XI1P OB IN VDDD VDDD sg13_hv_pmos w=4u l=0.4u      $ pulls up from 1.08 V at ss_cold
* second inverter: 25 fF in 1.1 ns (10 to 90%) at ss_cold, 0.8 to 1.0 ns delay
* (the cell alone with 20 fF, ngspice); w=2u gave 2.0 ns
XI2N OUT OB VSS VSS sg13_hv_nmos w=2u l=0.45u
XI2P OUT OB VDDD VDDD sg13_hv_pmos w=4u l=0.4u
CW1 OUT VSS 5f                                     $ wire load, estimated: route to the logic
.ends leveldown
