* The transmission-gate latch with its keeper removed, so S floats while G is low
.SUBCKT case_tg_latch_no_keeper D G Q VDD VSS
*.PININFO D:I G:I Q:O VDD:B VSS:B
MP1 GB G VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MN1 GB G VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MN2 S G D VSS sg13_lv_nmos w=0.4u l=0.13u
MP2 S GB D VDD sg13_lv_pmos w=0.6u l=0.13u
MP3 SB S VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MN3 SB S VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MP5 Q SB VDD VDD sg13_lv_pmos w=0.9u l=0.13u
MN5 Q SB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ENDS
