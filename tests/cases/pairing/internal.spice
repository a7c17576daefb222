* Pairing deck cases with pass devices gated by nets made inside the cell, in the extracted form

* m = S ? P : PB with the select's complement sn from an inverter, Y = !m, and a feedback PMOS on m
.subckt case_select P PB S Y VDD VSS
*.PININFO P:I PB:I S:I Y:O VDD:B VSS:B
X0 m S P VSS sg13_lv_nmos ad=76f pd=1.18u as=76f ps=1.18u w=0.4u l=0.13u pre_layout=0
X1 m sn PB VSS sg13_lv_nmos ad=76f pd=1.18u as=76f ps=1.18u w=0.4u l=0.13u pre_layout=0
X2 sn S VSS VSS sg13_lv_nmos ad=57f pd=0.98u as=57f ps=0.98u w=0.3u l=0.13u pre_layout=0
X3 sn S VDD VDD sg13_lv_pmos ad=85.5f pd=1.28u as=85.5f ps=1.28u w=0.45u l=0.13u pre_layout=0
X4 Y m VSS VSS sg13_lv_nmos ad=57f pd=0.98u as=57f ps=0.98u w=0.3u l=0.13u pre_layout=0
X5 Y m VDD VDD sg13_lv_pmos ad=85.5f pd=1.28u as=85.5f ps=1.28u w=0.45u l=0.13u pre_layout=0
X6 m Y VDD VDD sg13_lv_pmos ad=28.5f pd=0.68u as=28.5f ps=0.68u w=0.15u l=0.13u pre_layout=0
Cw0 P VSS 1.8e-16
Cw1 PB VSS 1.8e-16
Cw2 S VSS 1.2e-16
Cw3 sn VSS 1e-16
Cw4 m VSS 2.4e-16
Cw5 Y VSS 1e-16
.ends

* the planned majority carry CO = (A ^ B) ? C : A: s = A ^ B from a pass tree that B selects, then a second
* tree that s and sb select, each level restored by a cross-coupled PMOS pair, and output inverters
.subckt case_carry A AB B BB C CB CO COB VDD VSS
*.PININFO A:I AB:I B:I BB:I C:I CB:I CO:O COB:O VDD:B VSS:B
X0 s BB A VSS sg13_lv_nmos ad=76f pd=1.18u as=76f ps=1.18u w=0.4u l=0.13u pre_layout=0
X1 s B AB VSS sg13_lv_nmos ad=76f pd=1.18u as=76f ps=1.18u w=0.4u l=0.13u pre_layout=0
X2 sb BB AB VSS sg13_lv_nmos ad=76f pd=1.18u as=76f ps=1.18u w=0.4u l=0.13u pre_layout=0
X3 sb B A VSS sg13_lv_nmos ad=76f pd=1.18u as=76f ps=1.18u w=0.4u l=0.13u pre_layout=0
X4 s sb VDD VDD sg13_lv_pmos ad=57f pd=0.98u as=57f ps=0.98u w=0.3u l=0.13u pre_layout=0
X5 sb s VDD VDD sg13_lv_pmos ad=57f pd=0.98u as=57f ps=0.98u w=0.3u l=0.13u pre_layout=0
X6 y s C VSS sg13_lv_nmos ad=76f pd=1.18u as=76f ps=1.18u w=0.4u l=0.13u pre_layout=0
X7 y sb A VSS sg13_lv_nmos ad=76f pd=1.18u as=76f ps=1.18u w=0.4u l=0.13u pre_layout=0
X8 yb s CB VSS sg13_lv_nmos ad=76f pd=1.18u as=76f ps=1.18u w=0.4u l=0.13u pre_layout=0
X9 yb sb AB VSS sg13_lv_nmos ad=76f pd=1.18u as=76f ps=1.18u w=0.4u l=0.13u pre_layout=0
X10 y yb VDD VDD sg13_lv_pmos ad=57f pd=0.98u as=57f ps=0.98u w=0.3u l=0.13u pre_layout=0
X11 yb y VDD VDD sg13_lv_pmos ad=57f pd=0.98u as=57f ps=0.98u w=0.3u l=0.13u pre_layout=0
X12 CO yb VSS VSS sg13_lv_nmos ad=57f pd=0.98u as=57f ps=0.98u w=0.3u l=0.13u pre_layout=0
X13 CO yb VDD VDD sg13_lv_pmos ad=85.5f pd=1.28u as=85.5f ps=1.28u w=0.45u l=0.13u pre_layout=0
X14 COB y VSS VSS sg13_lv_nmos ad=57f pd=0.98u as=57f ps=0.98u w=0.3u l=0.13u pre_layout=0
X15 COB y VDD VDD sg13_lv_pmos ad=85.5f pd=1.28u as=85.5f ps=1.28u w=0.45u l=0.13u pre_layout=0
Cw0 A VSS 2e-16
Cw1 AB VSS 2e-16
Cw2 A AB 3e-17
Cw3 B VSS 1.5e-16
Cw4 BB VSS 1.5e-16
Cw5 C VSS 1.5e-16
Cw6 CB VSS 1.5e-16
Cw7 s VSS 1.2e-16
Cw8 sb VSS 1.2e-16
Cw9 s sb 6e-17
Cw10 y VSS 1.2e-16
Cw11 yb VSS 1.2e-16
Cw12 y yb 6e-17
Cw13 CO VSS 1e-16
Cw14 COB VSS 1e-16
.ends

* Y = S ? P : PB through PMOS pass devices gated by the complement select, Z = !Y: a low on Y stops a
* threshold above VSS
.subckt case_ppass P PB S SB Y Z VDD VSS
*.PININFO P:I PB:I S:I SB:I Y:O Z:O VDD:B VSS:B
X0 P SB Y VDD sg13_lv_pmos ad=76f pd=1.18u as=76f ps=1.18u w=0.4u l=0.13u pre_layout=0
X1 PB S Y VDD sg13_lv_pmos ad=76f pd=1.18u as=76f ps=1.18u w=0.4u l=0.13u pre_layout=0
X2 Z Y VSS VSS sg13_lv_nmos ad=57f pd=0.98u as=57f ps=0.98u w=0.3u l=0.13u pre_layout=0
X3 Z Y VDD VDD sg13_lv_pmos ad=85.5f pd=1.28u as=85.5f ps=1.28u w=0.45u l=0.13u pre_layout=0
Cw0 P VSS 1.8e-16
Cw1 PB VSS 1.8e-16
Cw2 Y VSS 2.4e-16
.ends

* Y = S ? P : PB through transmission gates, Z = !Y: both levels reach Y in full
.subckt case_tgate P PB S SB Y Z VDD VSS
*.PININFO P:I PB:I S:I SB:I Y:O Z:O VDD:B VSS:B
X0 P S Y VSS sg13_lv_nmos ad=76f pd=1.18u as=76f ps=1.18u w=0.4u l=0.13u pre_layout=0
X1 P SB Y VDD sg13_lv_pmos ad=76f pd=1.18u as=76f ps=1.18u w=0.4u l=0.13u pre_layout=0
X2 PB SB Y VSS sg13_lv_nmos ad=76f pd=1.18u as=76f ps=1.18u w=0.4u l=0.13u pre_layout=0
X3 PB S Y VDD sg13_lv_pmos ad=76f pd=1.18u as=76f ps=1.18u w=0.4u l=0.13u pre_layout=0
X4 Z Y VSS VSS sg13_lv_nmos ad=57f pd=0.98u as=57f ps=0.98u w=0.3u l=0.13u pre_layout=0
X5 Z Y VDD VDD sg13_lv_pmos ad=85.5f pd=1.28u as=85.5f ps=1.28u w=0.45u l=0.13u pre_layout=0
Cw0 P VSS 1.8e-16
Cw1 PB VSS 1.8e-16
Cw2 Y VSS 2.4e-16
.ends
