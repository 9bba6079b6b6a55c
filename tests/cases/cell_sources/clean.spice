* Cell whose comments, continuations and names only look like sources
.subckt clean vdd vss in out
* V, I and E in a comment
Cvcm in vss 1p
Rgain out
+ vss 10k
XVref vdd vss in buffer
M2 out in vdd vdd sg13_lv_pmos
+ w=2u l=1u
  * indented comment naming Vtie
.ends clean
