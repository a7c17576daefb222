* Tristate inverter: Z = !A while EN is high, and nothing drives Z while EN is low
.SUBCKT case_tristate_inv A EN Z VDD VSS
*.PININFO A:I EN:I Z:O VDD:B VSS:B
MP1 ENB EN VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MN1 ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MP2 n1 A VDD VDD sg13_lv_pmos w=0.9u l=0.13u
MP3 Z ENB n1 VDD sg13_lv_pmos w=0.9u l=0.13u
MN3 Z EN n2 VSS sg13_lv_nmos w=0.6u l=0.13u
MN2 n2 A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ENDS
