* DCVSPG XOR2 without its cross-coupled PMOS pair
.SUBCKT case_dcvspg_xor2_open A AB B BB X XB VDD VSS
*.PININFO A:I AB:I B:I BB:I X:O XB:O VDD:B VSS:B
MN1 X A BB VSS sg13_lv_nmos w=0.4u l=0.13u
MN2 X AB B VSS sg13_lv_nmos w=0.4u l=0.13u
MN3 XB A B VSS sg13_lv_nmos w=0.4u l=0.13u
MN4 XB AB BB VSS sg13_lv_nmos w=0.4u l=0.13u
.ENDS
