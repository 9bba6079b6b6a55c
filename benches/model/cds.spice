Two-capacitor CDS for the model parameters
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/channel.spice
.option method=gear reltol=1e-4

* A 1 TOhm shunt on every node gives the bias chain and the floating t an operating point.
.option rshunt=1e12

* Supplies, reference and bias
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vlow vlow 0 0
Iref iref 0 1u
Xbias vdd 0 iref vbpc vbn vbnc vclamp bias

* Switch drives as in the channel
* rst opens at 1 us and gain at 6 us, five clock cycles apart as in a frame, then sr at 8 us
* and ss at 10 us.
Vrst_a rst_a 0 pwl(0 {vddd} 1u {vddd} 1.002u 0)
Vgain_a gain_a 0 pwl(0 {vddd} 6u {vddd} 6.002u 0)
Vsr_a sr_a 0 pwl(0 {vddd} 8u {vddd} 8.002u 0)
Vss_a ss_a 0 pwl(0 {vddd} 10u {vddd} 10.002u 0)
Xshift_track_sr vclamp vddd 0 vddd track_sr track_sr_b level_shifter
Xshift_track_ss vdd vddd 0 vddd track_ss track_ss_b level_shifter

* CDS load on the CTIA, both samples tracking, then with sr open
Xcds_track cds_track_in vclamp vlow vdd vlow cds_track_hr cds_track_hs 0 cds
Xfr_track vdd 0 cds_track_hr fr_track iref follower
Xfs_track vdd 0 cds_track_hs fs_track iref follower
Vcds_track_in cds_track_in 0 1.1 ac 1
Xcds_held cds_held_in vlow vclamp vdd vlow cds_held_hr cds_held_hs 0 cds
Xfr_held vdd 0 cds_held_hr fr_held iref follower
Xfs_held vdd 0 cds_held_hs fs_held iref follower
Vcds_held_in cds_held_in 0 1.1 ac 1

* Follower transfer, loaded by the next stage
Xfollow vdd 0 follow_in follow_out iref follower
Vfollow_in follow_in 0 1.1
Cfollow follow_out 0 1p

* Sampling pedestals at five CTIA levels
* Each probe has its own bias and shifters, so that its switch edges and vclamp are those of one
* channel. A 1 GOhm source sets the level and leaves in as capacitive as the CTIA output, whose
* T-network and OTA add about 60 fF to the CDS. The follower loads of the column's next stage
* move the sr pedestal by about 0.4 mV at 0.88 V, so they are kept.
.subckt pedestal_probe vdd vddd vss sr_a ss_a level in hr hs
Iref iref vss 1u
Xbias vdd vss iref vbpc vbn vbnc vclamp bias
Xshift_sr vclamp vddd vss sr_a sr_h sr_hb level_shifter
Xshift_ss vdd vddd vss ss_a ss_h ss_hb level_shifter
Rsource level in 1g
Cctia in vss 60f
Xcds in sr_h sr_hb ss_h ss_hb hr hs vss cds
Xfr vdd vss hr outr iref follower
Xfs vdd vss hs outs iref follower
Cload_r outr vss 1p
Cload_s outs vss 1p
.ends pedestal_probe

Vped_1 ped_1 0 0.85
Vped_2 ped_2 0 0.95
Vped_3 ped_3 0 1.1
Vped_4 ped_4 0 1.3
Vped_5 ped_5 0 1.6
Xped_1 vdd vddd 0 sr_a ss_a ped_1 ped_1_in ped_1_hr ped_1_hs pedestal_probe
Xped_2 vdd vddd 0 sr_a ss_a ped_2 ped_2_in ped_2_hr ped_2_hs pedestal_probe
Xped_3 vdd vddd 0 sr_a ss_a ped_3 ped_3_in ped_3_hr ped_3_hs pedestal_probe
Xped_4 vdd vddd 0 sr_a ss_a ped_4 ped_4_in ped_4_hr ped_4_hs pedestal_probe
Xped_5 vdd vddd 0 sr_a ss_a ped_5 ped_5_in ped_5_hr ped_5_hs pedestal_probe

* Kick of the sr opening on the CTIA output, on a dark channel in high gain
* Its switches open on the edges above. out is still settling from the gain release when sr opens,
* so the drift over the 40 ns before the edge is taken off the step over the 40 ns across it.
Xkick vdd vddd 0 kick_iref vref kick_pd rst_a gain_a sr_a ss_a kick_outr kick_outs channel
Ikick_iref kick_iref 0 1u
Vref vref 0 0.9
Ckick_pd kick_pd 0 1.3p
Ckick_r kick_outr 0 1p
Ckick_s kick_outs 0 1p

* Sample levels of an overloaded CTIA, both switches closed
* The ramp reaches 2.7 V at 5 us and holds, as a clipped CTIA output does until reset.
Xclamp clamp_in track_sr track_sr_b track_ss track_ss_b clamp_hr clamp_hs 0 cds
Xfr_clamp vdd 0 clamp_hr fr_clamp iref follower
Xfs_clamp vdd 0 clamp_hs fs_clamp iref follower
Vclamp clamp_src 0 pwl(0 1.0 1u 1.0 5u 2.7)
Rclamp clamp_src clamp_in 1k

* Kit MIM units with their series resistors raised, before any analysis
.include $RUN/mim_series.spice

.control
set num_threads=1
let omega = 2*pi*100k

* CDS load at 100 kHz
ac lin 1 100k 100k
let cds_track_ff = -imag(i(vcds_track_in))/omega*1e15
let cds_held_ff = -imag(i(vcds_held_in))/omega*1e15
print cds_track_ff cds_held_ff

* Follower over the CTIA output window and above it
dc vfollow_in 0.8 3.0 10m
wrdata follower.txt v(follow_out)

* Pedestals, kick and clamp
tran 2n 12u
meas tran sr_level_1_v find v(ped_1_in) at=7.9u
meas tran sr_held_1_v find v(ped_1_hr) at=9.5u
meas tran sr_level_2_v find v(ped_2_in) at=7.9u
meas tran sr_held_2_v find v(ped_2_hr) at=9.5u
meas tran sr_level_3_v find v(ped_3_in) at=7.9u
meas tran sr_held_3_v find v(ped_3_hr) at=9.5u
meas tran sr_level_4_v find v(ped_4_in) at=7.9u
meas tran sr_held_4_v find v(ped_4_hr) at=9.5u
meas tran sr_level_5_v find v(ped_5_in) at=7.9u
meas tran sr_held_5_v find v(ped_5_hr) at=9.5u
meas tran ss_level_1_v find v(ped_1_in) at=9.9u
meas tran ss_held_1_v find v(ped_1_hs) at=11.5u
meas tran ss_level_2_v find v(ped_2_in) at=9.9u
meas tran ss_held_2_v find v(ped_2_hs) at=11.5u
meas tran ss_level_3_v find v(ped_3_in) at=9.9u
meas tran ss_held_3_v find v(ped_3_hs) at=11.5u
meas tran ss_level_4_v find v(ped_4_in) at=9.9u
meas tran ss_held_4_v find v(ped_4_hs) at=11.5u
meas tran ss_level_5_v find v(ped_5_in) at=9.9u
meas tran ss_held_5_v find v(ped_5_hs) at=11.5u
meas tran kick_early_v find v(xkick.out) at=7.94u
meas tran kick_before_v find v(xkick.out) at=7.98u
meas tran kick_after_v find v(xkick.out) at=8.02u
meas tran hr_max_v find v(clamp_hr) at=12u
meas tran hs_max_v find v(clamp_hs) at=12u
.endc
.end
