* a block as Magic lists it (written for tests/test_merge.py): a four-finger PMOS whose fingers
* alternate drain and source, a lone NMOS, two NMOS on other gates, two npn13G2 and a capacitor
.subckt blk A B G VDD VSS
X0 A G VDD VDD sg13_hv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=2u pre_layout=0
X1 VDD G A VDD sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=2u pre_layout=0
X2 A G VDD VDD sg13_hv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=2u pre_layout=0
X3 VDD G A VDD sg13_hv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X4 B G VSS VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u pre_layout=0
X5 B A VSS VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u pre_layout=0
X6 B A VSS VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X7 A B VSS VSS npn13g2 Nx=10
X8 A B VSS VSS npn13g2 Nx=10
X9 A VSS cap_cmim l=8.6u w=8.6u
C0 A VSS 1.5f
.ends blk
