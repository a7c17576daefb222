* Inverter whose NMOS source is the body pin VPW
.SUBCKT case_body_channel A Y VDD VSS VNW VPW
*.PININFO A:I Y:O VDD:B VSS:B VNW:B VPW:B
MP1 Y A VDD VNW sg13_lv_pmos w=0.45u l=0.13u
MN1 Y A VPW VPW sg13_lv_nmos w=0.3u l=0.13u
.ENDS
