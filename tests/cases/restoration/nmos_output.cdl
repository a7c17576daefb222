* NMOS pass mux, Y = S ? D1 : D0, whose output is the bare pass node
.SUBCKT case_nmos_output D0 D1 S SB Y VDD VSS
*.PININFO D0:I D1:I S:I SB:I Y:O VDD:B VSS:B
MN1 Y S D1 VSS sg13_lv_nmos w=0.4u l=0.13u
MN2 Y SB D0 VSS sg13_lv_nmos w=0.4u l=0.13u
.ENDS
