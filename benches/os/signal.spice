Offset-storing channel signal and noise
.include ../blocks.spice
.include ../../cells/channel_os.spice
.include ../phases.spice
.include ../detector.spice
.include supplies.spice

* noise_op=1 holds the channel in high-gain integration with az open, and tr, int and hold
* closed, for .noise
.param noise_op=0
.param iph=20

* one high-gain frame at 20 pA
Vlight light 0 {iph*(1-noise_op)}
Xdet pd light 0 detector
Xphase vseq 0 rst gain sr ss valid az tr cap int phase_drive hold={noise_op}
Xch vdd vddd 0 iref vref vcm pd rst gain ss az tr cap int out channel_os
Cload out 0 1p

* operating point for .noise
* Noiseless 1 Tohm paths from the CTIA output to in and to t give the open integrator a DC
* solution, as in the passive signal bench. With az open, x sees only capacitors, so a third path
* from out to x holds the stage at unity gain at DC. Its corner with Cf2 is under 1 Hz.
* Off in the transient.
Rdc_in xch.ctia pd {noise_op > 0.5 ? 1e12 : 1e30} noisy=0
Rdc_t xch.ctia xch.xtnet.t {noise_op > 0.5 ? 1e12 : 1e30} noisy=0
Rdc_x out xch.xcds.x {noise_op > 0.5 ? 1e12 : 1e30} noisy=0
Inoise 0 pd dc 0 ac 1

* Kit MIM units with their series resistors raised, before any analysis
.include ../mim_series.spice

.control
* transient frame
save v(out) v(vcm) v(valid) v(ss) v(az)
tran 20n 74u 0 50n
let cds = v(vcm) - v(out)
meas tran t_read when v(valid)=0.5 rise=1
meas tran t_az when v(az)=0.5 fall=1
meas tran t_ss when v(ss)=0.5 fall=1
let t_cds = t_read + 2u
meas tran cds_v find cds at=$&t_cds
let cds_mv = 1000*cds_v
let ts_us = 1e6*(t_ss - t_az)
print cds_mv ts_us

* detector currents for the shot noise
let iph_pa = 1e12*abs(@b.xdet.bphoto[i])
let idark_fa = 1e15*abs(@b.xdet.bdark[i])
print iph_pa idark_fa

* operating point, checked by the post script with the switch drives of the stage
* The passive bench's .nodeset is left out: with it, on the stage's nodes or not, every stepping
* method failed at ss_cold and the transient fallback railed the integrator.
alterparam noise_op=1
reset
* raise the MIM series resistors again, since reset restores them
source mim_alter.cmd
option gmin=1e-15 itl1=1000
op
let op_out_v = v(xch.ctia)
let op_in_v = v(pd)
let op_vref_v = v(vref)
print op_out_v op_in_v op_vref_v
let op_vdd_v = v(vdd)
let op_az_v = v(xch.az_h)
let op_cap_v = v(xch.cap_h)
let op_tr_v = v(xch.tr_h)
let op_int_v = v(xch.int_h)
let op_hold_v = v(xch.hold_h)
print op_vdd_v op_az_v op_cap_v op_tr_v op_int_v op_hold_v
let op_x_v = v(xch.xcds.x)
let op_vcm_v = v(vcm)
let op_stage_v = v(out)
print op_x_v op_vcm_v op_stage_v

* circuit noise at the stage output, and the photocurrent transimpedance
noise v(vcm, out) inoise dec 20 1 1g
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum
.endc
.end
