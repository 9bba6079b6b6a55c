Readout channel noise budget
.include blocks.spice
.include ../cells/channel.spice
.include phases.spice
.include detector.spice
.include supplies.spice

* noise_op=1 holds the channel in high-gain integration, both samples tracking, as the signal bench
.param noise_op=1
.param iph=20

* sr_open=1 takes sr low behind the phase drive, so Cr leaves the CTIA load as at the signal sample
.param sr_open=0

* one high-gain frame at 20 pA
Vlight light 0 {iph*(1-noise_op)}
Vphoto photo_level 0 {iph}
Btemp temp_level 0 v=temper
Xdet pd light 0 detector
Xphase vseq 0 rst gain sr_seq ss valid az tr cap int phase_drive hold={noise_op}
Vsr_open sr_seq sr {sr_open*vddd}
Xch vdd vddd 0 iref vref pd rst gain sr ss outr outs channel
Cload_r outr 0 1p
Cload_s outs 0 1p

* operating point for .noise, as in the signal bench
Rdc_in xch.out pd {noise_op > 0.5 ? 1e12 : 1e30} noisy=0
Rdc_t xch.out xch.xtnet.t {noise_op > 0.5 ? 1e12 : 1e30} noisy=0

* With sr open the held node hr has only leakage to find its level, and the search failed there.
* A noiseless 1 Tohm path to out holds it, with a corner under 2 Hz on Cr.
Rdc_hr xch.out xch.hr {sr_open > 0.5 ? 1e12 : 1e30} noisy=0
Inoise 0 pd dc 0 ac 1
.nodeset v(pd)=0.9 v(xch.out)=0.9 v(xch.xtnet.t)=0.9

* Kit MIM units with their series resistors raised, before any analysis
.include mim_series.spice

.control
set num_threads=1
set filetype=ascii
option gmin=1e-15 itl1=1000

* checked operating point, both samples tracking
op
let op_out_v = v(xch.out)
let op_in_v = v(pd)
let op_vref_v = v(vref)
let idark_fa = 1e15*abs(@b.xdet.bdark[i])
let iph_pa = v(photo_level)
let temp_c = v(temp_level)
print op_out_v op_in_v op_vref_v idark_fa iph_pa temp_c

* every device's contribution at outs
* The last argument makes ngspice keep one spectrum for each noise generator in noise1.
noise v(outs) inoise dec 20 1 1g 1
setplot noise1
write devices.raw
wrdata noise.txt onoise_spectrum inoise_spectrum

* the same with Cr off the load
* the search failed after reset unless its settings were given again
alterparam sr_open=1
reset
* raise the MIM series resistors again, since reset restores them
source mim_alter.cmd
option gmin=1e-15 itl1=1000
op
let open_out_v = v(xch.out)
let open_in_v = v(pd)
let open_vref_v = v(vref)
print open_out_v open_in_v open_vref_v
noise v(outs) inoise dec 20 1 1g
setplot noise3
wrdata noise_sr_open.txt onoise_spectrum inoise_spectrum

* transient frame for the signal and the waveforms
alterparam noise_op=0
alterparam sr_open=0
reset
* raise the MIM series resistors again, since reset restores them
source mim_alter.cmd
option gmin=1e-12
save v(outs) v(outr) v(valid) v(rst) v(gain) v(ss) v(sr) v(xch.out) v(xch.hr) v(xch.hs)
tran 20n 81u 0 50n
let cds = v(outs) - v(outr)
meas tran t_read when v(valid)=0.5 rise=1
meas tran t_sr when v(sr)=0.5 fall=1
meas tran t_ss when v(ss)=0.5 fall=1
let t_cds = t_read + 2u
meas tran cds_v find cds at=$&t_cds
let cds_mv = 1000*cds_v
let ts_us = 1e6*(t_ss - t_sr)
print cds_mv ts_us
set wr_vecnames
wrdata frame.txt v(xch.out) v(xch.hr) v(xch.hs) cds v(rst) v(gain) v(sr) v(ss)
.endc
.end
