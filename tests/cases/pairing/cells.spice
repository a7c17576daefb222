* Pairing deck cases in the extracted form: X devices with AD, AS, PD and PS, wiring capacitors

* inverter pair, P to YB and PB to Y
.subckt case_pair P PB Y YB VDD VSS
X0 YB P VSS VSS sg13_lv_nmos ad=95f pd=1.38u as=95f ps=1.38u w=0.5u l=0.13u pre_layout=0
X1 YB P VDD VDD sg13_lv_pmos ad=0.1425p pd=1.88u as=0.1425p ps=1.88u w=0.75u l=0.13u pre_layout=0
X2 Y PB VSS VSS sg13_lv_nmos ad=95f pd=1.38u as=95f ps=1.38u w=0.5u l=0.13u pre_layout=0
X3 Y PB VDD VDD sg13_lv_pmos ad=0.1425p pd=1.88u as=0.1425p ps=1.88u w=0.75u l=0.13u pre_layout=0
Cw0 P VSS 2.1e-16
Cw1 PB VSS 2.1e-16
Cw2 P PB 4.2e-17
Cw3 P VDD 8e-17
Cw4 PB VDD 8e-17
Cw5 Y VSS 1.5e-16
Cw6 YB VSS 1.5e-16
Cw7 Y YB 3e-17
.ends

* pass mux Y = S ? P : PB, with Z = !Y
.subckt case_pass P PB S SB Y Z VDD VSS
X0 P S Y VSS sg13_lv_nmos ad=76f pd=1.18u as=76f ps=1.18u w=0.4u l=0.13u pre_layout=0
X1 PB SB Y VSS sg13_lv_nmos ad=76f pd=1.18u as=76f ps=1.18u w=0.4u l=0.13u pre_layout=0
X2 Z Y VSS VSS sg13_lv_nmos ad=57f pd=0.98u as=57f ps=0.98u w=0.3u l=0.13u pre_layout=0
X3 Z Y VDD VDD sg13_lv_pmos ad=85.5f pd=1.28u as=85.5f ps=1.28u w=0.45u l=0.13u pre_layout=0
Cw0 P VSS 1.8e-16
Cw1 PB VSS 1.8e-16
Cw2 P PB 2e-17
Cw3 S VSS 1.2e-16
Cw4 SB VSS 1.2e-16
Cw5 Y VSS 2.4e-16
Cw6 Z VSS 1e-16
.ends

* gates whose channels see VSS (X0, X3), only the wrong rail (X1, X4, X6, X7) or nothing driven (X2, X5)
.subckt case_weights P PB X XB VDD VSS
X0 XB P VSS VSS sg13_lv_nmos ad=95f pd=1.38u as=95f ps=1.38u w=0.5u l=0.13u pre_layout=0
X1 VDD P VDD VSS sg13_lv_nmos ad=95f pd=1.38u as=95f ps=1.38u w=0.5u l=0.13u pre_layout=0
X2 n1 P n2 VSS sg13_lv_nmos ad=95f pd=1.38u as=95f ps=1.38u w=0.5u l=0.13u pre_layout=0
X3 X PB VSS VSS sg13_lv_nmos ad=95f pd=1.38u as=95f ps=1.38u w=0.5u l=0.13u pre_layout=0
X4 VDD PB VDD VSS sg13_lv_nmos ad=95f pd=1.38u as=95f ps=1.38u w=0.5u l=0.13u pre_layout=0
X5 n3 PB n4 VSS sg13_lv_nmos ad=95f pd=1.38u as=95f ps=1.38u w=0.5u l=0.13u pre_layout=0
X6 VSS P VSS VDD sg13_lv_pmos ad=0.1425p pd=1.88u as=0.1425p ps=1.88u w=0.75u l=0.13u pre_layout=0
X7 VSS PB VSS VDD sg13_lv_pmos ad=0.1425p pd=1.88u as=0.1425p ps=1.88u w=0.75u l=0.13u pre_layout=0
Cw0 P VSS 1.5e-16
Cw1 PB VSS 1.5e-16
.ends

* listed as A/AB, drawn as A/AN
.subckt case_misnamed A AN X Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=76f pd=1.18u as=76f ps=1.18u w=0.4u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.114p pd=1.58u as=0.114p ps=1.58u w=0.6u l=0.13u pre_layout=0
X2 X AN VSS VSS sg13_lv_nmos ad=76f pd=1.18u as=76f ps=1.18u w=0.4u l=0.13u pre_layout=0
X3 X AN VDD VDD sg13_lv_pmos ad=0.114p pd=1.58u as=0.114p ps=1.58u w=0.6u l=0.13u pre_layout=0
Cw0 A VSS 1.5e-16
Cw1 AN VSS 1.5e-16
.ends

.subckt case_unlisted_b P PB X Y VDD VSS
X0 Y P VSS VSS sg13_lv_nmos ad=76f pd=1.18u as=76f ps=1.18u w=0.4u l=0.13u pre_layout=0
X1 Y P VDD VDD sg13_lv_pmos ad=0.114p pd=1.58u as=0.114p ps=1.58u w=0.6u l=0.13u pre_layout=0
X2 X PB VSS VSS sg13_lv_nmos ad=76f pd=1.18u as=76f ps=1.18u w=0.4u l=0.13u pre_layout=0
X3 X PB VDD VDD sg13_lv_pmos ad=0.114p pd=1.58u as=0.114p ps=1.58u w=0.6u l=0.13u pre_layout=0
Cw0 P VSS 1.5e-16
Cw1 PB VSS 1.5e-16
.ends

.subckt case_unlisted_n P P_N X Y VDD VSS
X0 Y P VSS VSS sg13_lv_nmos ad=76f pd=1.18u as=76f ps=1.18u w=0.4u l=0.13u pre_layout=0
X1 Y P VDD VDD sg13_lv_pmos ad=0.114p pd=1.58u as=0.114p ps=1.58u w=0.6u l=0.13u pre_layout=0
X2 X P_N VSS VSS sg13_lv_nmos ad=76f pd=1.18u as=76f ps=1.18u w=0.4u l=0.13u pre_layout=0
X3 X P_N VDD VDD sg13_lv_pmos ad=0.114p pd=1.58u as=0.114p ps=1.58u w=0.6u l=0.13u pre_layout=0
Cw0 P VSS 1.5e-16
Cw1 P_N VSS 1.5e-16
.ends

.subckt case_no_entry A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=76f pd=1.18u as=76f ps=1.18u w=0.4u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.114p pd=1.58u as=0.114p ps=1.58u w=0.6u l=0.13u pre_layout=0
Cw0 A VSS 1.5e-16
.ends

* the LEF of this cell has no SB
.subckt case_lef_short S SB X Y VDD VSS
X0 Y S VSS VSS sg13_lv_nmos ad=76f pd=1.18u as=76f ps=1.18u w=0.4u l=0.13u pre_layout=0
X1 Y S VDD VDD sg13_lv_pmos ad=0.114p pd=1.58u as=0.114p ps=1.58u w=0.6u l=0.13u pre_layout=0
X2 X SB VSS VSS sg13_lv_nmos ad=76f pd=1.18u as=76f ps=1.18u w=0.4u l=0.13u pre_layout=0
X3 X SB VDD VDD sg13_lv_pmos ad=0.114p pd=1.58u as=0.114p ps=1.58u w=0.6u l=0.13u pre_layout=0
Cw0 S VSS 1.5e-16
Cw1 SB VSS 1.5e-16
.ends

* the LEF of this cell has SB, the netlist not
.subckt case_netlist_short S X VDD VSS
X0 X S VSS VSS sg13_lv_nmos ad=76f pd=1.18u as=76f ps=1.18u w=0.4u l=0.13u pre_layout=0
X1 X S VDD VDD sg13_lv_pmos ad=0.114p pd=1.58u as=0.114p ps=1.58u w=0.6u l=0.13u pre_layout=0
Cw0 S VSS 1.5e-16
.ends
