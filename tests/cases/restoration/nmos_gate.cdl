* NMOS pass select S = A ^ B that gates only the NMOS passing D to the output Y, SB clears Y
.SUBCKT case_nmos_gate A AB B BB D Y VDD VSS
*.PININFO A:I AB:I B:I BB:I D:I Y:O VDD:B VSS:B
MN1 S A BB VSS sg13_lv_nmos w=0.4u l=0.13u
MN2 S AB B VSS sg13_lv_nmos w=0.4u l=0.13u
MN3 SB A B VSS sg13_lv_nmos w=0.4u l=0.13u
MN4 SB AB BB VSS sg13_lv_nmos w=0.4u l=0.13u
MN5 Y S D VSS sg13_lv_nmos w=0.4u l=0.13u
MN6 Y SB VSS VSS sg13_lv_nmos w=0.4u l=0.13u
.ENDS
