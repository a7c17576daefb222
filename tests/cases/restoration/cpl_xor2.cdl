* CPL XOR2 with plain output inverters: Q = A ^ B, X = !QB, XB = !Q
.SUBCKT case_cpl_xor2 A AB B BB X XB VDD VSS
*.PININFO A:I AB:I B:I BB:I X:O XB:O VDD:B VSS:B
MN1 Q A BB VSS sg13_lv_nmos w=0.4u l=0.13u
MN2 Q AB B VSS sg13_lv_nmos w=0.4u l=0.13u
MN3 QB A B VSS sg13_lv_nmos w=0.4u l=0.13u
MN4 QB AB BB VSS sg13_lv_nmos w=0.4u l=0.13u
MNX X QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MPX X QB VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MNXB XB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MPXB XB Q VDD VDD sg13_lv_pmos w=0.45u l=0.13u
.ENDS
