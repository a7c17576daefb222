* rc_split: two inverters in a row, and a pass device from n to m, a net that reaches no gate
.subckt rc_split A Y VDD VSS
X0 n A VDD VDD sg13_lv_pmos w=0.36u l=0.13u
X1 n A VSS VSS sg13_lv_nmos w=0.39u l=0.13u
X2 Y n VDD VDD sg13_lv_pmos w=0.36u l=0.13u
X3 Y n VSS VSS sg13_lv_nmos w=0.39u l=0.13u
X4 m Y n VSS sg13_lv_nmos w=0.39u l=0.13u
Cw0 A VSS 3e-16
Cw1 n VSS 4e-16
Cw2 Y VDD 2e-16
Cw3 m VSS 1e-16
.ends rc_split
