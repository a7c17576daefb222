* NAND2 whose device lines carry a parameter that is not a number
.SUBCKT case_topography A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP1 Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u topography=normal
MP2 Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u topography=normal
MN1 Y A n1 VSS sg13_lv_nmos w=0.6u l=0.13u topography=normal
MN2 n1 B VSS VSS sg13_lv_nmos w=0.6u l=0.13u topography=normal
.ENDS
