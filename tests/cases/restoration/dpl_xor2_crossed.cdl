* DPL XOR2 with the sources of the PMOS pass devices of X swapped, so they fight MN1 and MN2
.SUBCKT case_dpl_xor2_crossed A AB B BB X XB VDD VSS
*.PININFO A:I AB:I B:I BB:I X:O XB:O VDD:B VSS:B
MN1 X A BB VSS sg13_lv_nmos w=0.4u l=0.13u
MN2 X AB B VSS sg13_lv_nmos w=0.4u l=0.13u
MP1 X B AB VDD sg13_lv_pmos w=0.6u l=0.13u
MP2 X BB A VDD sg13_lv_pmos w=0.6u l=0.13u
MN3 XB A B VSS sg13_lv_nmos w=0.4u l=0.13u
MN4 XB AB BB VSS sg13_lv_nmos w=0.4u l=0.13u
MP3 XB B AB VDD sg13_lv_pmos w=0.6u l=0.13u
MP4 XB BB A VDD sg13_lv_pmos w=0.6u l=0.13u
.ENDS
