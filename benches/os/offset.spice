Offset-storing channel against an amplifier offset
.include supplies.spice
.include column.spice
.include channel_os_offset.spice

* one high-gain frame at 20 pA on two columns
Vlight light 0 20
Vgl gl_src 0 0

* second column with its own bias current, its stage amplifier offset by 24 mV
Iref_offset iref_offset 0 1u
Rref_out_offset iref_offset 0 100meg
Xdet_offset pd_offset light 0 detector
Xch_offset vdd vddd 0 iref_offset vref vcm pd_offset rst gain ss az tr cap int out_offset channel_os_offset
Cload_offset out_offset 0 1p

* Kit MIM units with their series resistors raised, before any analysis
.include ../mim_series.spice

.control
save v(out) v(out_offset) v(vcm) v(valid)
tran 20n 94u 0 50n uic
let cds = v(vcm) - v(out)
let cds_offset = v(vcm) - v(out_offset)
meas tran t_read when v(valid)=0.5 rise=1
let t_cds = t_read + 2u
meas tran cds_v find cds at=$&t_cds
meas tran cds_offset_v find cds_offset at=$&t_cds
let cds_mv = 1000*cds_v
let cds_offset_mv = 1000*cds_offset_v
let offset_shift_mv = 1000*abs(cds_offset_v - cds_v)
print cds_mv cds_offset_mv offset_shift_mv
.endc
.end
