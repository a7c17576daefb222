* frill_fill_2: filler, wells and implants only
.SUBCKT frill_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
