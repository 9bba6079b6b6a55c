Channel switches for the model parameters
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* A 1 TOhm shunt on every node gives the bias chain and the floating t an operating point.
.option rshunt=1e12

* Supplies, reference and bias
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Iref iref 0 1u
Xbias vdd 0 iref vbpc vbn vbnc vclamp bias

* Switch drives as in the channel, sr from vclamp and the others from vdd
* rst opens at 1 us and gain at 4 us, three clock cycles apart as in a frame, then sr at 6 us
* and ss at 8 us.
Vrst_a rst_a 0 pwl(0 {vddd} 1u {vddd} 1.002u 0)
Vgain_a gain_a 0 pwl(0 {vddd} 4u {vddd} 4.002u 0)
Vsr_a sr_a 0 pwl(0 {vddd} 6u {vddd} 6.002u 0)
Vss_a ss_a 0 pwl(0 {vddd} 8u {vddd} 8.002u 0)
Xshift_rst vdd vddd 0 rst_a rst_h rst_hb level_shifter
Xshift_gain vdd vddd 0 gain_a gain_h gain_hb level_shifter
Xshift_sr vclamp vddd 0 sr_a sr_h sr_hb level_shifter
Xshift_ss vdd vddd 0 ss_a ss_h ss_hb level_shifter
Xshift_track_sr vclamp vddd 0 vddd track_sr track_sr_b level_shifter
Xshift_track_ss vdd vddd 0 vddd track_ss track_ss_b level_shifter

* Reset and gain release on the photodiode, out held at vref
Xtn_release release_in release_out rst_h rst_hb gain_h gain_hb 0 tnetwork
Cpd release_in 0 1.3p
Vrelease release_src 0 0.9
Rrelease release_src release_out 100

* Sampling pedestals at two CTIA levels, driven through 1 kOhm
Xped_low ped_low_in sr_h sr_hb ss_h ss_hb ped_low_hr ped_low_hs 0 cds
Xfr_low vdd 0 ped_low_hr fr_low iref follower
Xfs_low vdd 0 ped_low_hs fs_low iref follower
Vped_low ped_low_src 0 1.0
Rped_low ped_low_src ped_low_in 1k
Xped_high ped_high_in sr_h sr_hb ss_h ss_hb ped_high_hr ped_high_hs 0 cds
Xfr_high vdd 0 ped_high_hr fr_high iref follower
Xfs_high vdd 0 ped_high_hs fs_high iref follower
Vped_high ped_high_src 0 1.4
Rped_high ped_high_src ped_high_in 1k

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
tran 2n 10u
meas tran release_in_closed_v find v(release_in) at=0.9u
meas tran release_in_open_v find v(release_in) at=3.9u
meas tran release_t_closed_v find v(xtn_release.t) at=3.9u
meas tran release_t_open_v find v(xtn_release.t) at=5.9u
meas tran sr_low_v find v(ped_low_hr) at=7.5u
meas tran sr_high_v find v(ped_high_hr) at=7.5u
meas tran ss_low_v find v(ped_low_hs) at=9.5u
meas tran ss_high_v find v(ped_high_hs) at=9.5u
meas tran in_low_v find v(ped_low_in) at=9.5u
meas tran in_high_v find v(ped_high_in) at=9.5u
meas tran hr_max_v find v(clamp_hr) at=10u
meas tran hs_max_v find v(clamp_hs) at=10u
.endc
.end
