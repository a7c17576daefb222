* outer_landing: rails and a Via1_XX landing on each outer track
.SUBCKT outer_landing VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
