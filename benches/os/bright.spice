Offset-storing channel after a bright frame
.include supplies.spice
.include column.spice

* two high-gain frames: 200 pA then 20 pA here, and dark then 20 pA on a second column
Vlight light 0 pwl(0 200 95.5u 200 95.6u 20)
Vgl gl_src 0 0
Vlight_dark light_dark 0 pwl(0 0 95.5u 0 95.6u 20)

* second column with its own bias current
Iref_dark iref_dark 0 1u
Rref_out_dark iref_dark 0 100meg
Xdet_dark pd_dark light_dark 0 detector
Xch_dark vdd vddd 0 iref_dark vref vcm pd_dark rst gain ss az tr cap int out_dark channel_os
Cload_dark out_dark 0 1p

* Kit MIM units with their series resistors raised, before any analysis
.include ../mim_series.spice

.control
save v(out) v(out_dark) v(vcm) v(valid)
tran 20n 166u 0 50n uic
let cds = v(vcm) - v(out)
let cds_dark = v(vcm) - v(out_dark)
meas tran t_read1 when v(valid)=0.5 rise=1
meas tran t_read2 when v(valid)=0.5 rise=2
let t_first = t_read1 + 2u
let t_second = t_read2 + 2u
meas tran bright_v find cds at=$&t_first
meas tran after_bright_v find cds at=$&t_second
meas tran after_dark_v find cds_dark at=$&t_second
let bright_mv = 1000*bright_v
let after_bright_mv = 1000*after_bright_v
let after_dark_mv = 1000*after_dark_v
let memory_mv = 1000*abs(after_bright_v - after_dark_v)
print bright_mv after_bright_mv after_dark_mv memory_mv
.endc
.end
