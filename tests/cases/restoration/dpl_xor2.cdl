* DPL XOR2: each output has two NMOS and two PMOS pass devices, one of each on in every vector
.SUBCKT case_dpl_xor2 A AB B BB X XB VDD VSS
*.PININFO A:I AB:I B:I BB:I X:O XB:O VDD:B VSS:B
MN1 X A BB VSS sg13_lv_nmos w=0.4u l=0.13u
MN2 X AB B VSS sg13_lv_nmos w=0.4u l=0.13u
MP1 X B A VDD sg13_lv_pmos w=0.6u l=0.13u
MP2 X BB AB VDD sg13_lv_pmos w=0.6u l=0.13u
MN3 XB A B VSS sg13_lv_nmos w=0.4u l=0.13u
MN4 XB AB BB VSS sg13_lv_nmos w=0.4u l=0.13u
MP3 XB B AB VDD sg13_lv_pmos w=0.6u l=0.13u
MP4 XB BB A VDD sg13_lv_pmos w=0.6u l=0.13u
.ENDS
