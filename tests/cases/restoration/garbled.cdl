* A netlist cut off inside its subcircuit
.SUBCKT case_garbled A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MP1 Y A VD
