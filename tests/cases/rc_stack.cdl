* rc_stack: a series pair of NMOS with no pin
.SUBCKT rc_stack
MN0 x g1 m VSS sg13_lv_nmos w=0.5u l=0.13u
MN1 m g2 y VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
