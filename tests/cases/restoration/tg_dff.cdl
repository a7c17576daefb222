* Rising-edge flip-flop from two transmission-gate latches with keepers: the master M follows D while
* CLK is low, the slave S follows MB while CLK is high, and Q = !S
.SUBCKT case_tg_dff D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
MP1 CB CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MN1 CB CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MP2 CK CB VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MN2 CK CB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MN3 M CB D VSS sg13_lv_nmos w=0.4u l=0.13u
MP3 M CK D VDD sg13_lv_pmos w=0.6u l=0.13u
MP4 MB M VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MN4 MB M VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MP5 M MB VDD VDD sg13_lv_pmos w=0.15u l=0.5u
MN5 M MB VSS VSS sg13_lv_nmos w=0.15u l=0.5u
MN6 S CK MB VSS sg13_lv_nmos w=0.4u l=0.13u
MP6 S CB MB VDD sg13_lv_pmos w=0.6u l=0.13u
MP7 SB S VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MN7 SB S VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MP8 S SB VDD VDD sg13_lv_pmos w=0.15u l=0.5u
MN8 S SB VSS VSS sg13_lv_nmos w=0.15u l=0.5u
MP9 Q S VDD VDD sg13_lv_pmos w=0.9u l=0.13u
MN9 Q S VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ENDS
