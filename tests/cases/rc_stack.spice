* rc_stack, in the form that signoff extract writes
.subckt rc_stack
X0 x g1 m VSS sg13_lv_nmos w=0.5u l=0.13u
X1 m g2 y VSS sg13_lv_nmos w=0.5u l=0.13u
Cw0 m VSS 1e-17
.ends rc_stack
