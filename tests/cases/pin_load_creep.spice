* Pass inputs S and SB each reach an inverter's gate through an NMOS gated by G, with nothing to
* restore the high, so with G high the gate node creeps up in subthreshold long after an S edge
.subckt pinload_creep S SB G Y YB VDD VSS
*.PININFO S:I SB:I G:I Y:O YB:O VDD:B VSS:B
X1 N G S VSS sg13_lv_nmos w=0.3u l=0.13u
X2 NB G SB VSS sg13_lv_nmos w=0.3u l=0.13u
X3 Y N VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X4 Y N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X5 YB NB VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X6 YB NB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends pinload_creep
