* An inverter that the test rule table does not list
.SUBCKT case_unlisted A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=0.45u l=0.13u
.ENDS
