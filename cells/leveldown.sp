.subckt leveldown IN OUT VDDD VSS
* first inverter on VDDD, gate from 3.3 V: PMOS off at VGS +2.1 V, hv gates stand 3.6 V
XI1N OB IN VSS VSS sg13_hv_nmos w=1u l=0.45u
XI1P OB IN VDDD VDDD sg13_hv_pmos w=2u l=0.4u
* second inverter: 20 fF logic pin in about 1 ns at ss, -40 C
XI2N OUT OB VSS VSS sg13_hv_nmos w=1u l=0.45u
XI2P OUT OB VDDD VDDD sg13_hv_pmos w=2u l=0.4u
CW1 OUT VSS 5f                                     $ wire load, estimated: route to the logic
.ends leveldown
