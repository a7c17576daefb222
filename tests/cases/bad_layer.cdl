* bad_layer: a cell that draws on a layer the kit does not have
.SUBCKT bad_layer VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
