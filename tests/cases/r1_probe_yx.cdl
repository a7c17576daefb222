* r1_probe_yx: rails and a Via1_YX landing on each outer track
.SUBCKT r1_probe_yx VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
