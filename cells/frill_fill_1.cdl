* frill_fill_1: filler, wells and implants only
.SUBCKT frill_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
