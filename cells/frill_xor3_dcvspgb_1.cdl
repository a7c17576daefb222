* frill_xor3_dcvspgb_1: X = A ^ B ^ C, XB = !X
* DCVSPG pass tree with C and CB as pass inputs, cross-coupled PMOS and output inverters
.SUBCKT frill_xor3_dcvspgb_1 A AB B BB C CB X XB VDD VSS
*.PININFO A:I AB:I B:I BB:I C:I CB:I X:O XB:O VDD:B VSS:B
* first level: P = B ^ C, PB = !P
MT1 P B CB VSS sg13_lv_nmos w=0.4u l=0.13u
MT2 P BB C VSS sg13_lv_nmos w=0.4u l=0.13u
MT3 PB B C VSS sg13_lv_nmos w=0.4u l=0.13u
MT4 PB BB CB VSS sg13_lv_nmos w=0.4u l=0.13u
* second level: Q = A ^ P, QB = !Q
MT5 Q A PB VSS sg13_lv_nmos w=0.4u l=0.13u
MT6 Q AB P VSS sg13_lv_nmos w=0.4u l=0.13u
MT7 QB A P VSS sg13_lv_nmos w=0.4u l=0.13u
MT8 QB AB PB VSS sg13_lv_nmos w=0.4u l=0.13u
* cross-coupled PMOS
MK1 Q QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MK2 QB Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* output inverters: X from QB, XB from Q
MNX X QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MPX X QB VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MNXB XB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MPXB XB Q VDD VDD sg13_lv_pmos w=0.45u l=0.13u
.ENDS
