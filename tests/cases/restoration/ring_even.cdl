* The ring with one inverter fewer: a NAND of EN and Y and one inverter, which holds either level with EN high
.SUBCKT case_ring_even EN Y VDD VSS
*.PININFO EN:I Y:O VDD:B VSS:B
MP1 n1 EN VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MP2 n1 Y VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MN1 n1 EN n0 VSS sg13_lv_nmos w=0.4u l=0.13u
MN2 n0 Y VSS VSS sg13_lv_nmos w=0.4u l=0.13u
MP4 Y n1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MN4 Y n1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ENDS
