* A spare-cell macro that places an inverter and an NMOS pass mux with their inputs tied off; both placed
* cells are cells of the library too
.SUBCKT case_spare_inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP1 Y A VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MN1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ENDS
.SUBCKT case_spare_mux D0 D1 S SB Y VDD VSS
*.PININFO D0:I D1:I S:I SB:I Y:O VDD:B VSS:B
MN1 Y S D1 VSS sg13_lv_nmos w=0.4u l=0.13u
MN2 Y SB D0 VSS sg13_lv_nmos w=0.4u l=0.13u
.ENDS
.SUBCKT case_spare VDD VSS
*.PININFO VDD:B VSS:B
X1 VSS spare_y VDD VSS case_spare_inv
X2 VSS VSS VSS VDD spare_m VDD VSS case_spare_mux
.ENDS
