* The tie-high cell with its diode removed, so nothing holds the gate net n1
.SUBCKT case_tie_hi_no_diode HI VDD VSS
*.PININFO HI:O VDD:B VSS:B
MP1 n2 n1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
MN2 n3 n2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
MP2 HI n3 VDD VDD sg13_lv_pmos w=1.15u l=0.13u
.ENDS
