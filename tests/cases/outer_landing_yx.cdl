* outer_landing_yx: rails and a Via1_YX landing on each outer track
.SUBCKT outer_landing_yx VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
