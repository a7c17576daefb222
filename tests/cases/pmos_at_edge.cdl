* pmos_at_edge: one PMOS whose diffusion starts exactly pactiv from the left edge
.SUBCKT pmos_at_edge VDD VSS
*.PININFO VDD:B VSS:B
MP0 D G VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ENDS
