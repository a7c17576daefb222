* Stand-in for the charge window: each input charges a capacitor through a resistor, so its current
* decays exponentially after the ramp and the charge and tail in a window follow by hand
.subckt pinload_rc A AB VDD VSS
*.PININFO A:I AB:I VDD:B VSS:B
R1 A NA 200k
C1 NA VSS 5f
R2 AB NAB 100k
C2 NAB VSS 5f
.ends pinload_rc
