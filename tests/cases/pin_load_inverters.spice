* A plain inverter on each rail of a pair, sized as frill_inv_1 without its wiring
.subckt pinload_inverters A AB Y YB VDD VSS
*.PININFO A:I AB:I Y:O YB:O VDD:B VSS:B
X1 Y A VDD VDD sg13_lv_pmos w=0.36u l=0.13u
X2 VDD A Y VDD sg13_lv_pmos w=0.36u l=0.13u
X3 Y A VDD VDD sg13_lv_pmos w=0.36u l=0.13u
X4 Y A VSS VSS sg13_lv_nmos w=0.39u l=0.13u
X5 VSS A Y VSS sg13_lv_nmos w=0.39u l=0.13u
X6 YB AB VDD VDD sg13_lv_pmos w=0.36u l=0.13u
X7 VDD AB YB VDD sg13_lv_pmos w=0.36u l=0.13u
X8 YB AB VDD VDD sg13_lv_pmos w=0.36u l=0.13u
X9 YB AB VSS VSS sg13_lv_nmos w=0.39u l=0.13u
X10 VSS AB YB VSS sg13_lv_nmos w=0.39u l=0.13u
.ends pinload_inverters
