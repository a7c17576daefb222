* Inverter whose wells are pins of their own, marked as inputs by its *.PININFO
.SUBCKT case_body_inv A Y VDD VSS VNW VPW
*.PININFO A:I Y:O VDD:B VSS:B VNW:I VPW:I
MP1 Y A VDD VNW sg13_lv_pmos w=0.45u l=0.13u
MN1 Y A VSS VPW sg13_lv_nmos w=0.3u l=0.13u
.ENDS
