* Inverter whose NMOS is a subcircuit instance of a device that the profile does not type
.SUBCKT case_untyped A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP1 Y A VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XN1 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u
.ENDS
