Offset-storing channel frame sequence
.include supplies.spice
.include column.spice

* 200 pA for a low-gain and an overloaded high-gain frame, then 20 pA
Vlight light 0 pwl(0 200 131u 200 131.1u 20)
Vgl gl_src 0 pwl(0 {vddd} 40u {vddd} 40.01u 0)

* Kit MIM units with their series resistors raised, before any analysis
.include ../mim_series.spice

.control
save v(out) v(vcm) v(valid) v(ss) v(az) v(xch.ctia) v(vdd_src) v(vddd_src) i(vdd) i(vddd)
tran 20n 202u 0 50n uic
let cds = v(vcm) - v(out)

* stage outputs, 2 us into each read
meas tran t_read1 when v(valid)=0.5 rise=1
meas tran t_read2 when v(valid)=0.5 rise=2
meas tran t_read3 when v(valid)=0.5 rise=3
meas tran t_az2 when v(az)=0.5 fall=2
meas tran t_az3 when v(az)=0.5 fall=3
meas tran t_ss3 when v(ss)=0.5 fall=3
let t_low = t_read1 + 2u
let t_over = t_read2 + 2u
let t_high = t_read3 + 2u
meas tran low_gain_v find cds at=$&t_low
meas tran overload_v find cds at=$&t_over
meas tran high_gain_v find cds at=$&t_high
let low_gain_mv = 1000*low_gain_v
let overload_mv = 1000*overload_v
let high_gain_mv = 1000*high_gain_v
print low_gain_mv overload_mv high_gain_mv

* high-gain frame length, from one read to the next
let frame_high_gain_us = 1e6*(t_read3 - t_read2)
print frame_high_gain_us

* CTIA output at the reset and signal samples of the 20 pA frame
meas tran ctia_reset_v find v(xch.ctia) at=$&t_az3
meas tran ctia_signal_v find v(xch.ctia) at=$&t_ss3

* CTIA output as az opens on the overloaded frame, above the capped level that Cin stores
meas tran ctia_overload_v find v(xch.ctia) at=$&t_az2

* stage start-up from 0 V, within 10 mV of vcm
let stage_below = v(vcm) - v(out)
meas tran t_stage_up when stage_below=0.01 fall=1
let stage_start_us = 1e6*t_stage_up
print stage_start_us

* supply power over the three frames
let t_end = t_read3 + 3u
let supply = -v(vdd_src)*i(vdd) - v(vddd_src)*i(vddd)
meas tran supply_w avg supply from=22.5u to=$&t_end
let power_uw = 1e6*supply_w
print power_uw
.endc
.end
