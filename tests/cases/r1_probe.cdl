* r1_probe: rails and a Via1_XX landing on each outer track
.SUBCKT r1_probe VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
