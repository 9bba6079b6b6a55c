Readout channel signal and noise
.include blocks.spice
.include ../cells/channel.spice
.include phases.spice
.include detector.spice
.include supplies.spice

* noise_op=1 holds the channel in high-gain integration, both samples tracking, for .noise
.param noise_op=1
.param iph=20

* one high-gain frame at 20 pA
Vlight light 0 {iph*(1-noise_op)}
Xdet pd light 0 detector
Xphase vseq 0 rst gain sr ss valid az tr cap int phase_drive hold={noise_op}
Xch vdd vddd 0 iref vref pd rst gain sr ss outr outs channel
Cload_r outr 0 1p
Cload_s outs 0 1p

* operating point for .noise
* Noiseless 1 Tohm paths from out to in and to t give the open integrator a DC solution. Their
* corner with Cfb is under 100 Hz, where the CDS weight is below 2e-4. Off in the transient.
Rdc_in xch.out pd {noise_op > 0.5 ? 1e12 : 1e30} noisy=0
Rdc_t xch.out xch.xtnet.t {noise_op > 0.5 ? 1e12 : 1e30} noisy=0
Inoise 0 pd dc 0 ac 1

* start the operating point search of the integrator at its reference level
.nodeset v(pd)=0.9 v(xch.out)=0.9 v(xch.xtnet.t)=0.9

* Kit MIM units with their series resistors raised, before any analysis
.include mim_series.spice

.control
* operating point, checked by the post script
* With the extracted OTA at ff and 70 C, every stepping method failed from the default start and
* 100 iterations, and the transient fallback railed the open integrator.
option gmin=1e-15 itl1=1000
op
let op_out_v = v(xch.out)
let op_in_v = v(pd)
let op_vref_v = v(vref)
print op_out_v op_in_v op_vref_v

* circuit noise at the CDS output, and the photocurrent transimpedance
noise v(outs) inoise dec 20 1 1g
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum

* transient frame
alterparam noise_op=0
reset
* raise the MIM series resistors again, since reset restores them
source mim_alter.cmd
option gmin=1e-12
save v(outs) v(outr) v(valid) v(ss) v(sr) v(xch.hr)
tran 20n 74u 0 50n
let cds = v(outs) - v(outr)
meas tran t_read when v(valid)=0.5 rise=1
meas tran t_sr when v(sr)=0.5 fall=1
meas tran t_ss when v(ss)=0.5 fall=1
let t_cds = t_read + 2u
let t_held = t_sr + 0.5u
meas tran cds_v find cds at=$&t_cds
let cds_mv = 1000*cds_v
let ts_us = 1e6*(t_ss - t_sr)
print cds_mv ts_us

* hold of the reset sample over the integration
meas tran hr_held find v(xch.hr) at=$&t_held
meas tran hr_end find v(xch.hr) at=$&t_ss
let hr_hold_mv = 1000*abs(hr_end - hr_held)
print hr_hold_mv

* detector currents for the shot noise
let iph_pa = 1e12*abs(@b.xdet.bphoto[i])
let idark_fa = 1e15*abs(@b.xdet.bdark[i])
print iph_pa idark_fa
.endc
.end
