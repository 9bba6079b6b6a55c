A bare cmim_core capacitor behind the series resistor include
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

.control
set num_threads=1
.endc

Vin in 0 pulse(0 1 10p 10p)
Rin in mid 1k
XC1 mid top cap_cmim w=1.15u l=1.15u
C2 top 0 cmim_core l=10 w=10 scale=1
.include mim_series.spice

.control
tran 1p 100p
.endc
.end
