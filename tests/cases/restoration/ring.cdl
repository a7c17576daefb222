* Ring oscillator: a NAND of EN and Y and two inverters, so with EN high no level holds
.SUBCKT case_ring EN Y VDD VSS
*.PININFO EN:I Y:O VDD:B VSS:B
MP1 n1 EN VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MP2 n1 Y VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MN1 n1 EN n0 VSS sg13_lv_nmos w=0.4u l=0.13u
MN2 n0 Y VSS VSS sg13_lv_nmos w=0.4u l=0.13u
MP3 n2 n1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MN3 n2 n1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MP4 Y n2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MN4 Y n2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ENDS
