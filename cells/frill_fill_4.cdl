* frill_fill_4: filler, wells and implants only
.SUBCKT frill_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
