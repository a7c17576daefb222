* the same inverter with every size in SI units
.subckt case_units A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ps=2.16u
MP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
