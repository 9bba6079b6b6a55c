CTIA switches for the model parameters
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* A 1 TOhm shunt on every node gives the bias chain and the floating t an operating point.
.option rshunt=1e12

* Supplies and bias
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Iref iref 0 1u
Xbias vdd 0 iref vbpc vbn vbnc vclamp bias

* Switch drives as in the channel
* rst opens at 1 us and gain at 6 us, five clock cycles apart as in a frame.
Vrst_a rst_a 0 pwl(0 {vddd} 1u {vddd} 1.002u 0)
Vgain_a gain_a 0 pwl(0 {vddd} 6u {vddd} 6.002u 0)
Xshift_rst vdd vddd 0 rst_a rst_h rst_hb level_shifter
Xshift_gain vdd vddd 0 gain_a gain_h gain_hb level_shifter

* Reset and gain release on the photodiode, out held at vref
Xtn_release release_in release_out rst_h rst_hb gain_h gain_hb 0 tnetwork
Cpd release_in 0 1.3p
Vrelease release_src 0 0.9
Rrelease release_src release_out 100

* Kit MIM units with their series resistors raised, before any analysis
.include $RUN/mim_series.spice

.control
set num_threads=1
tran 2n 8u
meas tran release_in_closed_v find v(release_in) at=0.9u
meas tran release_in_open_v find v(release_in) at=5.9u
meas tran release_t_closed_v find v(xtn_release.t) at=5.9u
meas tran release_t_open_v find v(xtn_release.t) at=7.9u
.endc
.end
