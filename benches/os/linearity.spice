Offset-storing channel low-gain linearity
.include supplies.spice
.include column.spice

* six low-gain frames, 36 us each from 22.5 us, the current stepped during each reset phase
Vlight light 0 pwl(0 20 59u 20 59.1u 76 95u 76 95.1u 132 131u 132 131.1u 188 167u 188 167.1u 244 203u 244 203.1u 300)
Vgl gl_src 0 {vddd}

* Kit MIM units with their series resistors raised, before any analysis
.include ../mim_series.spice

.control
save v(out) v(vcm) v(valid) v(light)
tran 20n 239u 0 50n uic
let cds = v(vcm) - v(out)

* Stage output and photocurrent, 2 us into each read
meas tran t_read1 when v(valid)=0.5 rise=1
meas tran t_read2 when v(valid)=0.5 rise=2
meas tran t_read3 when v(valid)=0.5 rise=3
meas tran t_read4 when v(valid)=0.5 rise=4
meas tran t_read5 when v(valid)=0.5 rise=5
meas tran t_read6 when v(valid)=0.5 rise=6
let t1 = t_read1 + 2u
let t2 = t_read2 + 2u
let t3 = t_read3 + 2u
let t4 = t_read4 + 2u
let t5 = t_read5 + 2u
let t6 = t_read6 + 2u
meas tran cds_v_1 find cds at=$&t1
meas tran cds_v_2 find cds at=$&t2
meas tran cds_v_3 find cds at=$&t3
meas tran cds_v_4 find cds at=$&t4
meas tran cds_v_5 find cds at=$&t5
meas tran cds_v_6 find cds at=$&t6
meas tran iph_pa_1 find v(light) at=$&t1
meas tran iph_pa_2 find v(light) at=$&t2
meas tran iph_pa_3 find v(light) at=$&t3
meas tran iph_pa_4 find v(light) at=$&t4
meas tran iph_pa_5 find v(light) at=$&t5
meas tran iph_pa_6 find v(light) at=$&t6
let cds_mv_1 = 1000*cds_v_1
let cds_mv_2 = 1000*cds_v_2
let cds_mv_3 = 1000*cds_v_3
let cds_mv_4 = 1000*cds_v_4
let cds_mv_5 = 1000*cds_v_5
let cds_mv_6 = 1000*cds_v_6
print cds_mv_1 cds_mv_2 cds_mv_3 cds_mv_4 cds_mv_5 cds_mv_6
.endc
.end
