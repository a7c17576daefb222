* Pairing deck cases in CDL: M devices with m= and ng=, here with AD, AS, PD, PS and wiring capacitors

.SUBCKT case_pair P PB Y YB VDD VSS
*.PININFO P:I PB:I Y:O YB:O VDD:B VSS:B
MN0 YB P VSS VSS sg13_lv_nmos m=2 w=250.00n l=130.00n ng=1 ad=47.5f pd=0.88u as=47.5f ps=0.88u
MP0 YB P VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=2 ad=108.75f pd=1.33u as=142.5f ps=2.26u
MN1 Y PB VSS VSS sg13_lv_nmos m=2 w=250.00n l=130.00n ng=1 ad=47.5f pd=0.88u as=47.5f ps=0.88u
MP1 Y PB VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=2 ad=108.75f pd=1.33u as=142.5f ps=2.26u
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
MN0 P S Y VSS sg13_lv_nmos m=2 w=400.00n l=130.00n ng=2 ad=58f pd=0.98u as=76f ps=1.56u
MN1 PB SB Y VSS sg13_lv_nmos m=2 w=400.00n l=130.00n ng=2 ad=58f pd=0.98u as=76f ps=1.56u
MN2 Z Y VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1 ad=57f pd=0.98u as=57f ps=0.98u
MP0 Z Y VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1 ad=85.5f pd=1.28u as=85.5f ps=1.28u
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
MN0 XB P VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1 ad=95f pd=1.38u as=95f ps=1.38u
MN1 VDD P VDD VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1 ad=95f pd=1.38u as=95f ps=1.38u
MN2 n1 P n2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1 ad=95f pd=1.38u as=95f ps=1.38u
MN3 X PB VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1 ad=95f pd=1.38u as=95f ps=1.38u
MN4 VDD PB VDD VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1 ad=95f pd=1.38u as=95f ps=1.38u
MN5 n3 PB n4 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1 ad=95f pd=1.38u as=95f ps=1.38u
MP0 VSS P VSS VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1 ad=142.5f pd=1.88u as=142.5f ps=1.88u
MP1 VSS PB VSS VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1 ad=142.5f pd=1.88u as=142.5f ps=1.88u
C0 P VSS 0.15f
C1 PB VSS 0.15f
.ENDS

.SUBCKT case_misnamed A AN X Y VDD VSS
*.PININFO A:I AN:I X:O Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1 ad=76f pd=1.18u as=76f ps=1.18u
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1 ad=114f pd=1.58u as=114f ps=1.58u
MN1 X AN VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1 ad=76f pd=1.18u as=76f ps=1.18u
MP1 X AN VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1 ad=114f pd=1.58u as=114f ps=1.58u
C0 A VSS 0.15f
C1 AN VSS 0.15f
.ENDS

.SUBCKT case_unlisted_b P PB X Y VDD VSS
*.PININFO P:I PB:I X:O Y:O VDD:B VSS:B
MN0 Y P VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1 ad=76f pd=1.18u as=76f ps=1.18u
MP0 Y P VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1 ad=114f pd=1.58u as=114f ps=1.58u
MN1 X PB VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1 ad=76f pd=1.18u as=76f ps=1.18u
MP1 X PB VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1 ad=114f pd=1.58u as=114f ps=1.58u
C0 P VSS 0.15f
C1 PB VSS 0.15f
.ENDS

.SUBCKT case_unlisted_n P P_N X Y VDD VSS
*.PININFO P:I P_N:I X:O Y:O VDD:B VSS:B
MN0 Y P VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1 ad=76f pd=1.18u as=76f ps=1.18u
MP0 Y P VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1 ad=114f pd=1.58u as=114f ps=1.58u
MN1 X P_N VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1 ad=76f pd=1.18u as=76f ps=1.18u
MP1 X P_N VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1 ad=114f pd=1.58u as=114f ps=1.58u
C0 P VSS 0.15f
C1 P_N VSS 0.15f
.ENDS

.SUBCKT case_no_entry A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1 ad=76f pd=1.18u as=76f ps=1.18u
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1 ad=114f pd=1.58u as=114f ps=1.58u
C0 A VSS 0.15f
.ENDS

.SUBCKT case_lef_short S SB X Y VDD VSS
*.PININFO S:I SB:I X:O Y:O VDD:B VSS:B
MN0 Y S VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1 ad=76f pd=1.18u as=76f ps=1.18u
MP0 Y S VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1 ad=114f pd=1.58u as=114f ps=1.58u
MN1 X SB VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1 ad=76f pd=1.18u as=76f ps=1.18u
MP1 X SB VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1 ad=114f pd=1.58u as=114f ps=1.58u
C0 S VSS 0.15f
C1 SB VSS 0.15f
.ENDS

.SUBCKT case_netlist_short S X VDD VSS
*.PININFO S:I X:O VDD:B VSS:B
MN0 X S VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1 ad=76f pd=1.18u as=76f ps=1.18u
MP0 X S VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1 ad=114f pd=1.58u as=114f ps=1.58u
C0 S VSS 0.15f
.ENDS
