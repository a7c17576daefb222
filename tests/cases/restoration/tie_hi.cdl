* Tie-high cell: no gate on a rail, and the diode-connected MN1 holds n1 low so that MP1 pulls n2 up
.SUBCKT case_tie_hi HI VDD VSS
*.PININFO HI:O VDD:B VSS:B
MN1 n1 n1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MP1 n2 n1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
MN2 n3 n2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
MP2 HI n3 VDD VDD sg13_lv_pmos w=1.15u l=0.13u
.ENDS
