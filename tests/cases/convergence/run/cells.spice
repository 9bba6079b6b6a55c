* cells of the convergence case
.subckt pair a b
XC1 a t cap_cmim w=1.15u l=1.15u $ the small unit
XC2 t b cap_cmim w=10u l=10u
.ends pair
