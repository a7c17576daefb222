* DCVSPG XOR2, X = A ^ B, with the outputs on the cross-coupled PMOS pair
.SUBCKT case_dcvspg_xor2 A AB B BB X XB VDD VSS
*.PININFO A:I AB:I B:I BB:I X:O XB:O VDD:B VSS:B
MN1 X A BB VSS sg13_lv_nmos w=0.4u l=0.13u
MN2 X AB B VSS sg13_lv_nmos w=0.4u l=0.13u
MN3 XB A B VSS sg13_lv_nmos w=0.4u l=0.13u
MN4 XB AB BB VSS sg13_lv_nmos w=0.4u l=0.13u
MK1 X XB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MK2 XB X VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ENDS
