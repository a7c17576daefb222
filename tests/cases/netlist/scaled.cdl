* an inverter written in microns under .option scale, with a layout parameter that is not a number
.option scale=1u
.subckt case_scaled A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_lv_nmos w=0.74 l=0.13 as=0.2516 ps=2.16 topography=normal
MP Y A VDD VDD sg13_lv_pmos w=1.12 l=0.13 topography=normal
.ends
