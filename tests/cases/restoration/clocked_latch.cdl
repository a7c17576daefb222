* Static latch with clocked inverters: the input stage drives SB = !D while G is high, and the feedback
* stage drives SB from S while G is low
.SUBCKT case_clocked_latch D G Q VDD VSS
*.PININFO D:I G:I Q:O VDD:B VSS:B
MP1 GB G VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MN1 GB G VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MP2 n1 D VDD VDD sg13_lv_pmos w=0.6u l=0.13u
MP3 SB GB n1 VDD sg13_lv_pmos w=0.6u l=0.13u
MN3 SB G n2 VSS sg13_lv_nmos w=0.4u l=0.13u
MN2 n2 D VSS VSS sg13_lv_nmos w=0.4u l=0.13u
MP4 S SB VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MN4 S SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MP5 n3 S VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MP6 SB G n3 VDD sg13_lv_pmos w=0.3u l=0.13u
MN6 SB GB n4 VSS sg13_lv_nmos w=0.2u l=0.13u
MN5 n4 S VSS VSS sg13_lv_nmos w=0.2u l=0.13u
MP7 Q SB VDD VDD sg13_lv_pmos w=0.9u l=0.13u
MN7 Q SB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ENDS
