* pinload_caps, cut off in the middle of a capacitor and followed by noise
.subckt pinload_caps A AB B X XB VDD VSS
*.PININFO A:I AB:I B:I X:O XB:O VDD:B VSS:B
C1 A VSS 2f
C2 AB VDD 1.5f
C3 A AB
#@!% 0x7f 0x00 0x3c
