* Inverter whose output reaches an output inverter through an NMOS pass device: N is high through MP1 and MN2
.SUBCKT case_mixed_path A EN Y VDD VSS
*.PININFO A:I EN:I Y:O VDD:B VSS:B
MP1 NA A VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MN1 NA A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MN2 N EN NA VSS sg13_lv_nmos w=0.4u l=0.13u
MP3 Y N VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MN3 Y N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ENDS
