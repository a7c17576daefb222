* rc_strap: two poly straps and no device
.SUBCKT rc_strap A B
*.PININFO A:I B:I
.ENDS
