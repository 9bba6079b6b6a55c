Offset-storing channel dark frame
.include supplies.spice
.include column.spice

* one high-gain frame with no photocurrent
Vlight light 0 0
Vgl gl_src 0 0

* Kit MIM units with their series resistors raised, before any analysis
.include ../mim_series.spice

.control
save v(out) v(vcm) v(valid)
tran 20n 94u 0 50n uic
let cds = v(vcm) - v(out)
meas tran t_read when v(valid)=0.5 rise=1
let t_cds = t_read + 2u
meas tran cds_v find cds at=$&t_cds
let cds_mv = 1000*abs(cds_v)
let cds_signed_mv = 1000*cds_v
print cds_mv cds_signed_mv
.endc
.end
