* The CDL cases with sizes in microns and areas in square microns, under .option scale

.option scale=1u

.SUBCKT case_pair P PB Y YB VDD VSS
*.PININFO P:I PB:I Y:O YB:O VDD:B VSS:B
MN0 YB P VSS VSS sg13_lv_nmos m=2 w=0.25 l=0.13 ng=1 ad=0.0475 pd=0.88 as=0.0475 ps=0.88
MP0 YB P VDD VDD sg13_lv_pmos m=1 w=0.75 l=0.13 ng=2 ad=0.10875 pd=1.33 as=0.1425 ps=2.26
MN1 Y PB VSS VSS sg13_lv_nmos m=2 w=0.25 l=0.13 ng=1 ad=0.0475 pd=0.88 as=0.0475 ps=0.88
MP1 Y PB VDD VDD sg13_lv_pmos m=1 w=0.75 l=0.13 ng=2 ad=0.10875 pd=1.33 as=0.1425 ps=2.26
C0 P VSS 0.21f
C1 PB VSS 0.21f
C2 P PB 0.042f
C3 P VDD 0.08f
C4 PB VDD 0.08f
C5 Y VSS 0.15f
C6 YB VSS 0.15f
C7 Y YB 0.03f
.ENDS

.SUBCKT case_pass P PB S SB Y Z VDD VSS
*.PININFO P:I PB:I S:I SB:I Y:O Z:O VDD:B VSS:B
MN0 P S Y VSS sg13_lv_nmos m=2 w=0.4 l=0.13 ng=2 ad=0.058 pd=0.98 as=0.076 ps=1.56
MN1 PB SB Y VSS sg13_lv_nmos m=2 w=0.4 l=0.13 ng=2 ad=0.058 pd=0.98 as=0.076 ps=1.56
MN2 Z Y VSS VSS sg13_lv_nmos m=1 w=0.3 l=0.13 ng=1 ad=0.057 pd=0.98 as=0.057 ps=0.98
MP0 Z Y VDD VDD sg13_lv_pmos m=1 w=0.45 l=0.13 ng=1 ad=0.0855 pd=1.28 as=0.0855 ps=1.28
C0 P VSS 0.18f
C1 PB VSS 0.18f
C2 P PB 0.02f
C3 S VSS 0.12f
C4 SB VSS 0.12f
C5 Y VSS 0.24f
C6 Z VSS 0.1f
.ENDS

.SUBCKT case_weights P PB X XB VDD VSS
*.PININFO P:I PB:I X:O XB:O VDD:B VSS:B
MN0 XB P VSS VSS sg13_lv_nmos m=1 w=0.5 l=0.13 ng=1 ad=0.095 pd=1.38 as=0.095 ps=1.38
MN1 VDD P VDD VSS sg13_lv_nmos m=1 w=0.5 l=0.13 ng=1 ad=0.095 pd=1.38 as=0.095 ps=1.38
MN2 n1 P n2 VSS sg13_lv_nmos m=1 w=0.5 l=0.13 ng=1 ad=0.095 pd=1.38 as=0.095 ps=1.38
MN3 X PB VSS VSS sg13_lv_nmos m=1 w=0.5 l=0.13 ng=1 ad=0.095 pd=1.38 as=0.095 ps=1.38
MN4 VDD PB VDD VSS sg13_lv_nmos m=1 w=0.5 l=0.13 ng=1 ad=0.095 pd=1.38 as=0.095 ps=1.38
MN5 n3 PB n4 VSS sg13_lv_nmos m=1 w=0.5 l=0.13 ng=1 ad=0.095 pd=1.38 as=0.095 ps=1.38
MP0 VSS P VSS VDD sg13_lv_pmos m=1 w=0.75 l=0.13 ng=1 ad=0.1425 pd=1.88 as=0.1425 ps=1.88
MP1 VSS PB VSS VDD sg13_lv_pmos m=1 w=0.75 l=0.13 ng=1 ad=0.1425 pd=1.88 as=0.1425 ps=1.88
C0 P VSS 0.15f
C1 PB VSS 0.15f
.ENDS

.SUBCKT case_misnamed A AN X Y VDD VSS
*.PININFO A:I AN:I X:O Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.4 l=0.13 ng=1 ad=0.076 pd=1.18 as=0.076 ps=1.18
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.6 l=0.13 ng=1 ad=0.114 pd=1.58 as=0.114 ps=1.58
MN1 X AN VSS VSS sg13_lv_nmos m=1 w=0.4 l=0.13 ng=1 ad=0.076 pd=1.18 as=0.076 ps=1.18
MP1 X AN VDD VDD sg13_lv_pmos m=1 w=0.6 l=0.13 ng=1 ad=0.114 pd=1.58 as=0.114 ps=1.58
C0 A VSS 0.15f
C1 AN VSS 0.15f
.ENDS

.SUBCKT case_unlisted_b P PB X Y VDD VSS
*.PININFO P:I PB:I X:O Y:O VDD:B VSS:B
MN0 Y P VSS VSS sg13_lv_nmos m=1 w=0.4 l=0.13 ng=1 ad=0.076 pd=1.18 as=0.076 ps=1.18
MP0 Y P VDD VDD sg13_lv_pmos m=1 w=0.6 l=0.13 ng=1 ad=0.114 pd=1.58 as=0.114 ps=1.58
MN1 X PB VSS VSS sg13_lv_nmos m=1 w=0.4 l=0.13 ng=1 ad=0.076 pd=1.18 as=0.076 ps=1.18
MP1 X PB VDD VDD sg13_lv_pmos m=1 w=0.6 l=0.13 ng=1 ad=0.114 pd=1.58 as=0.114 ps=1.58
C0 P VSS 0.15f
C1 PB VSS 0.15f
.ENDS

.SUBCKT case_unlisted_n P P_N X Y VDD VSS
*.PININFO P:I P_N:I X:O Y:O VDD:B VSS:B
MN0 Y P VSS VSS sg13_lv_nmos m=1 w=0.4 l=0.13 ng=1 ad=0.076 pd=1.18 as=0.076 ps=1.18
MP0 Y P VDD VDD sg13_lv_pmos m=1 w=0.6 l=0.13 ng=1 ad=0.114 pd=1.58 as=0.114 ps=1.58
MN1 X P_N VSS VSS sg13_lv_nmos m=1 w=0.4 l=0.13 ng=1 ad=0.076 pd=1.18 as=0.076 ps=1.18
MP1 X P_N VDD VDD sg13_lv_pmos m=1 w=0.6 l=0.13 ng=1 ad=0.114 pd=1.58 as=0.114 ps=1.58
C0 P VSS 0.15f
C1 P_N VSS 0.15f
.ENDS

.SUBCKT case_no_entry A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.4 l=0.13 ng=1 ad=0.076 pd=1.18 as=0.076 ps=1.18
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.6 l=0.13 ng=1 ad=0.114 pd=1.58 as=0.114 ps=1.58
C0 A VSS 0.15f
.ENDS

.SUBCKT case_lef_short S SB X Y VDD VSS
*.PININFO S:I SB:I X:O Y:O VDD:B VSS:B
MN0 Y S VSS VSS sg13_lv_nmos m=1 w=0.4 l=0.13 ng=1 ad=0.076 pd=1.18 as=0.076 ps=1.18
MP0 Y S VDD VDD sg13_lv_pmos m=1 w=0.6 l=0.13 ng=1 ad=0.114 pd=1.58 as=0.114 ps=1.58
MN1 X SB VSS VSS sg13_lv_nmos m=1 w=0.4 l=0.13 ng=1 ad=0.076 pd=1.18 as=0.076 ps=1.18
MP1 X SB VDD VDD sg13_lv_pmos m=1 w=0.6 l=0.13 ng=1 ad=0.114 pd=1.58 as=0.114 ps=1.58
C0 S VSS 0.15f
C1 SB VSS 0.15f
.ENDS

.SUBCKT case_netlist_short S X VDD VSS
*.PININFO S:I X:O VDD:B VSS:B
MN0 X S VSS VSS sg13_lv_nmos m=1 w=0.4 l=0.13 ng=1 ad=0.076 pd=1.18 as=0.076 ps=1.18
MP0 X S VDD VDD sg13_lv_pmos m=1 w=0.6 l=0.13 ng=1 ad=0.114 pd=1.58 as=0.114 ps=1.58
C0 S VSS 0.15f
.ENDS
