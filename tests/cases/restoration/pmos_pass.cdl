* PMOS pass mux, N = S ? D1 : D0, into an inverter
.SUBCKT case_pmos_pass D0 D1 S SB Y VDD VSS
*.PININFO D0:I D1:I S:I SB:I Y:O VDD:B VSS:B
MP1 N S D0 VDD sg13_lv_pmos w=0.6u l=0.13u
MP2 N SB D1 VDD sg13_lv_pmos w=0.6u l=0.13u
MN3 Y N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MP3 Y N VDD VDD sg13_lv_pmos w=0.45u l=0.13u
.ENDS
