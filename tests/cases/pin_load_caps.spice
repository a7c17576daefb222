* Stand-in for pin load measurement: capacitors only, loads known by hand
* Every node gets 1e15 ohm to ground, which ngspice needs for an operating point of nodes
* that meet only capacitors. It moves no load by more than 1e-6 at 1 MHz.
.option rshunt=1e15
.subckt pinload_caps A AB B X XB VDD VSS
*.PININFO A:I AB:I B:I X:O XB:O VDD:B VSS:B
C1 A VSS 2f
C2 AB VDD 1.5f
C3 A AB 0.25f
C4 A B 0.4f
C5 AB B 0.1f
C6 X VSS 3f
C7 XB VDD 2f
C8 X XB 0.5f
.ends pinload_caps
