* frill_tap_1: substrate and NWell ties
.SUBCKT frill_tap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
