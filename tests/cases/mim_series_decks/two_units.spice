Two kit MIM units behind the series resistor include
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

.control
set num_threads=1
.endc

* a step into two units in series, whose middle node floats as t does in the T-network
Vin in 0 pulse(0 1 10p 10p)
Rin in mid 1k
XC1 mid top cap_cmim w=1.15u l=1.15u
XC2 top 0 cap_cmim w=10u l=10u
.include mim_series.spice

.control
tran 1p 100p
print @r.xc1.r1[resistance] @r.xc2.r1[resistance]
.endc
.end
