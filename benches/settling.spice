CTIA settling after reset
.include blocks.spice
.include ../cells/channel.spice
.include phases.spice
.include detector.spice
.include supplies.spice

* one high-gain frame at 20 pA, up to its reset sample
Vlight light 0 20
Xdet pd light 0 detector
Xphase vseq 0 rst gain sr ss valid az tr cap int phase_drive
Xch vdd vddd 0 iref vref pd rst gain sr ss outr outs channel
Cload_r outr 0 1p
Cload_s outs 0 1p

* Kit MIM units with their series resistors raised, before any analysis
.include mim_series.spice

.control
save v(xch.out) v(rst) v(gain) v(sr)
tran 20n 53u 0 50n
meas tran t_rst when v(rst)=0.5 fall=1
meas tran t_gain when v(gain)=0.5 fall=1
meas tran t_sr when v(sr)=0.5 fall=1

* Sample out at four equal steps and take second differences, which remove the photocurrent's
* ramp and leave one exponential: r = d2/d1 = exp(-step/tau). ln stops the run with an error when
* d1 is within the transient's tolerance or r lies outside 0 to 1, because tau is then meaningless.

* low-gain loop, between the rst and gain edges, steps of 1 us
let t_l0 = t_rst + 1u
let t_l1 = t_rst + 2u
let t_l2 = t_rst + 3u
let t_l3 = t_rst + 4u
meas tran low_0 find v(xch.out) at=$&t_l0
meas tran low_1 find v(xch.out) at=$&t_l1
meas tran low_2 find v(xch.out) at=$&t_l2
meas tran low_3 find v(xch.out) at=$&t_l3
let low_d1 = low_0 - 2*low_1 + low_2
let low_d2 = low_1 - 2*low_2 + low_3
let low_r = low_d2/low_d1
let low_check = ln(abs(low_d1) - 20u) + ln(low_r) + ln(1 - low_r)
let tau_low_us = -1/ln(low_r)
let release_us = 1e6*(t_gain - t_rst)
let release_taus = release_us/tau_low_us
let release_left_pct = 100*exp(-release_taus)
print tau_low_us release_us release_taus release_left_pct

* high-gain loop, between the gain and sr edges, steps of 10 us from 3 us after the gain edge
let t_h0 = t_gain + 3u
let t_h1 = t_gain + 13u
let t_h2 = t_gain + 23u
let t_h3 = t_gain + 33u
meas tran high_0 find v(xch.out) at=$&t_h0
meas tran high_1 find v(xch.out) at=$&t_h1
meas tran high_2 find v(xch.out) at=$&t_h2
meas tran high_3 find v(xch.out) at=$&t_h3
let high_d1 = high_0 - 2*high_1 + high_2
let high_d2 = high_1 - 2*high_2 + high_3
let high_r = high_d2/high_d1
let high_check = ln(abs(high_d1) - 1m) + ln(high_r) + ln(1 - high_r)
let tau_high_us = -10/ln(high_r)
let settle_us = 1e6*(t_sr - t_gain)
let settle_taus = settle_us/tau_high_us

* what is left of the exponential at the reset sample, signed
let settle_left_mv = 1000*high_d1/(1 - high_r)^2*exp(-(settle_us - 3)/tau_high_us)
meas tran ctia_reset_v find v(xch.out) at=$&t_sr
print tau_high_us settle_us settle_taus settle_left_mv ctia_reset_v
.endc
.end
