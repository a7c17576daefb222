* rc_strap, in the form that signoff extract writes
.subckt rc_strap A B
Cw0 A B 1e-16
Cw1 A untied_substrate 4e-16
Cw2 B untied_substrate 2e-16
Rsubstrate untied_substrate 0 1m
.ends rc_strap
