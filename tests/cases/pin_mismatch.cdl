* pin_mismatch: the schematic has a port A that the layout never labels
.SUBCKT pin_mismatch A VDD VSS
*.PININFO A:I VDD:B VSS:B
.ENDS
