* frill_buf_1: X = A, two inverter stages of frill_inv_1's size
.SUBCKT frill_buf_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 N A VSS VSS sg13_lv_nmos w=780n l=130n ng=2
MP0 N A VDD VDD sg13_lv_pmos w=1.08u l=130n ng=3
MN1 X N VSS VSS sg13_lv_nmos w=780n l=130n ng=2
MP1 X N VDD VDD sg13_lv_pmos w=1.08u l=130n ng=3
.ENDS
