Reset-sample load step
.include blocks.spice
.include ../cells/channel.spice
.include phases.spice
.include detector.spice
.include supplies.spice

* sr_closed=1 keeps Cr on the CTIA output through the signal sample
.param sr_closed=0

* one high-gain frame at 20 pA
Vlight light 0 20
Xdet pd light 0 detector
Xphase vseq 0 rst gain sr ss valid az tr cap int phase_drive sr_closed={sr_closed}
Xch vdd vddd 0 iref vref pd rst gain sr ss outr outs channel
Cload_r outr 0 1p
Cload_s outs 0 1p

* Kit MIM units with their series resistors raised, before any analysis
.include mim_series.spice

.control
save v(outs) v(outr) v(valid) v(sr) v(ss) v(xch.out)

* run the frame as the sequencer does
tran 20n 74u 0 50n
let cds = v(outs) - v(outr)
meas tran t_read when v(valid)=0.5 rise=1
meas tran t_sr when v(sr)=0.5 fall=1
meas tran t_ss when v(ss)=0.5 fall=1
let t_cds = t_read + 2u
let t_before = t_sr - 0.1u
let t_5us = t_sr + 5u
let t_10us = t_sr + 10u
meas tran cds_v find cds at=$&t_cds
meas tran out_before find v(xch.out) at=$&t_before
meas tran out_5us find v(xch.out) at=$&t_5us
meas tran out_10us find v(xch.out) at=$&t_10us
meas tran out_signal find v(xch.out) at=$&t_ss
let cds_mv = 1000*cds_v
let ts_us = 1e6*(t_ss - t_sr)
print cds_mv ts_us

* rerun it with sr closed to the end
alterparam sr_closed=1
reset
* raise the MIM series resistors again, since reset restores them
source mim_alter.cmd
tran 20n 74u 0 50n
meas tran t_ss_closed when v(ss)=0.5 fall=1
meas tran out_before_closed find v(xch.out) at=$&tran1.t_before
meas tran out_5us_closed find v(xch.out) at=$&tran1.t_5us
meas tran out_10us_closed find v(xch.out) at=$&tran1.t_10us
meas tran out_signal_closed find v(xch.out) at=$&t_ss_closed

* compare the CTIA outputs 5 us and 10 us after sr opens and at the signal sample, signed
let before_mv = 1000*(tran1.out_before - out_before_closed)
let sr_step_5us_mv = 1000*(tran1.out_5us - out_5us_closed)
let sr_step_10us_mv = 1000*(tran1.out_10us - out_10us_closed)
let sr_step_mv = 1000*(tran1.out_signal - out_signal_closed)
let sr_step_pct = 100*sr_step_mv/tran1.cds_mv
print before_mv sr_step_5us_mv sr_step_10us_mv sr_step_mv sr_step_pct
.endc
.end
