* frill_xor3_cpl_1: X = A ^ B ^ C, XB = !X
* CPL pass tree with C and CB as pass inputs and skewed output inverters, no keeper
.SUBCKT frill_xor3_cpl_1 A AB B BB C CB X XB VDD VSS
*.PININFO A:I AB:I B:I BB:I C:I CB:I X:O XB:O VDD:B VSS:B
* first level: P = B ^ C, PB = !P
MT1 P B CB VSS sg13_lv_nmos w=1.5u l=0.13u
MT2 P BB C VSS sg13_lv_nmos w=1.5u l=0.13u
MT3 PB B C VSS sg13_lv_nmos w=1.5u l=0.13u
MT4 PB BB CB VSS sg13_lv_nmos w=1.5u l=0.13u
* second level: Q = A ^ P, QB = !Q
MT5 Q A PB VSS sg13_lv_nmos w=1.5u l=0.13u
MT6 Q AB P VSS sg13_lv_nmos w=1.5u l=0.13u
MT7 QB A P VSS sg13_lv_nmos w=1.5u l=0.13u
MT8 QB AB PB VSS sg13_lv_nmos w=1.5u l=0.13u
* output inverters, X from QB and XB from Q, strong NMOS and weak PMOS
MNX X QB VSS VSS sg13_lv_nmos w=3.6u l=0.13u
MPX X QB VDD VDD sg13_lv_pmos w=0.4u l=0.13u
MNXB XB Q VSS VSS sg13_lv_nmos w=3.6u l=0.13u
MPXB XB Q VDD VDD sg13_lv_pmos w=0.4u l=0.13u
.ENDS
