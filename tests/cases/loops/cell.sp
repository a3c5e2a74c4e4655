* a two-device cell for tests/test_loops.py (benches/loop_cells.py's edits)
.subckt amp IN OUT VDD VSS
* the load
XL OUT OUT VDD VDD sg13_hv_pmos w=2u l=1u $ diode load
XA OUT IN VSS VSS sg13_hv_nmos w=2u
+ l=1u
.ends amp
