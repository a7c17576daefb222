* Transmission-gate XOR2, X = A ? BB : B
.SUBCKT case_tg_xor2 A AB B BB X VDD VSS
*.PININFO A:I AB:I B:I BB:I X:O VDD:B VSS:B
MN1 X A BB VSS sg13_lv_nmos w=0.4u l=0.13u
MP1 X AB BB VDD sg13_lv_pmos w=0.6u l=0.13u
MN2 X AB B VSS sg13_lv_nmos w=0.4u l=0.13u
MP2 X A B VDD sg13_lv_pmos w=0.6u l=0.13u
.ENDS
