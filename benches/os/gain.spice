Offset-storing channel column gain
.include supplies.spice
.include column.spice

* a dark high-gain frame, then one at 20 pA
Vlight light 0 pwl(0 0 95.5u 0 95.6u 20)
Vgl gl_src 0 0

* Kit MIM units with their series resistors raised, before any analysis
.include ../mim_series.spice

.control
save v(out) v(vcm) v(valid)
tran 20n 166u 0 50n uic
let cds = v(vcm) - v(out)
meas tran t_read1 when v(valid)=0.5 rise=1
meas tran t_read2 when v(valid)=0.5 rise=2
let t_dark = t_read1 + 2u
let t_lit = t_read2 + 2u
meas tran dark_v find cds at=$&t_dark
meas tran lit_v find cds at=$&t_lit

* The spread across columns is taken from the signed dark output.
let dark_mv = 1000*abs(dark_v)
let dark_signed_mv = 1000*dark_v
let gain_mv_per_pa = 1000*(lit_v - dark_v)/20
print dark_mv dark_signed_mv gain_mv_per_pa
.endc
.end
