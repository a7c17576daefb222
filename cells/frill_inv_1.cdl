* frill_inv_1: Y = !A
.SUBCKT frill_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=780n l=130n ng=2
MP0 Y A VDD VDD sg13_lv_pmos w=1.08u l=130n ng=3
.ENDS
