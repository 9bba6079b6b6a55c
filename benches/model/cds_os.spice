Offset-storing stage for the model parameters
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/channel_os.spice
.include $ROOT/benches/os/vcm.spice
.option method=gear reltol=1e-4

* A 1 TOhm shunt on every node gives the bias chain and the floating t an operating point.
.option rshunt=1e12

* Supplies, reference and bias
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vref vref 0 0.9
Iref iref 0 1u
Xbias vdd 0 iref vbpc vbn vbnc vclamp bias

* Switch drives as in a frame
* rst opens at 1 us and gain at 6 us, az at 8 us, then tr and int close and cap opens half a clock
* later. hold opens 10 us after az, and the output is read 2 us after that.
.param t_az=8u t_late=8.5u t_hold=18u t_read=20u
Vrst_a rst_a 0 pwl(0 {vddd} 1u {vddd} 1.002u 0)
Vgain_a gain_a 0 pwl(0 {vddd} 6u {vddd} 6.002u 0)
Vaz_a az_a 0 pwl(0 {vddd} {t_az} {vddd} {t_az+2n} 0)
Vtr_a tr_a 0 pwl(0 0 {t_late} 0 {t_late+2n} {vddd})
Vcap_a cap_a 0 pwl(0 {vddd} {t_late} {vddd} {t_late+2n} 0)
Vint_a int_a 0 pwl(0 0 {t_late} 0 {t_late+2n} {vddd})
Vhold_a hold_a 0 pwl(0 {vddd} {t_hold} {vddd} {t_hold+2n} 0)
Vlow vlow 0 0

* Stage load on the CTIA in the az state, where x is held by the amplifier as it is in every phase
Xshift_closed vdd vddd 0 vddd closed closed_b level_shifter
Xshift_open vdd vddd 0 vlow open open_b level_shifter
Xshift_capped vclamp vddd 0 vddd capped capped_b level_shifter
Rcm_load vcm_src vcm_load 1k
Ccm_load vcm_load 0 10p
Xload vdd 0 load_in closed closed_b open open_b capped capped_b open open_b closed closed_b vcm_load vcm_load load_out iref vbn cds_os
Cload load_out 0 1p
Vload_in load_in 0 1.1 ac 1

* Stage probes
* Each probe has its own bias, shifters and vcm decoupling, so that its switch edges, vclamp and
* vcm are those of one channel. The 1 MOhm source leaves in as capacitive as the CTIA output at
* the switch edges, and settles in about 1.5 us with Cin.
.subckt stage_probe vdd vddd vss vcm_src az_a tr_a cap_a int_a hold_a level in out vcm
Iref iref vss 1u
Xbias vdd vss iref vbpc vbn vbnc vclamp bias
Xshift_az vdd vddd vss az_a az_h az_hb level_shifter
Xshift_tr vdd vddd vss tr_a tr_h tr_hb level_shifter
Xshift_cap vclamp vddd vss cap_a cap_h cap_hb level_shifter
Xshift_int vdd vddd vss int_a int_h int_hb level_shifter
Xshift_hold vdd vddd vss hold_a hold_h hold_hb level_shifter
Rcm vcm_src vcm 1k
Ccm vcm vss 10p
Rsource level in 1meg
Cctia in vss 60f
Xcds vdd vss in az_h az_hb tr_h tr_hb cap_h cap_hb int_h int_hb hold_h hold_hb vcm vcm out iref vbn cds_os
Cload out vss 1p
.ends stage_probe

* Pedestals at five CTIA levels, the input held through the frame
Vped_1 ped_1 0 0.85
Vped_2 ped_2 0 0.95
Vped_3 ped_3 0 1.1
Vped_4 ped_4 0 1.3
Vped_5 ped_5 0 1.6
Xped_1 vdd vddd 0 vcm_src az_a tr_a cap_a int_a hold_a ped_1 ped_1_in ped_1_out ped_1_vcm stage_probe
Xped_2 vdd vddd 0 vcm_src az_a tr_a cap_a int_a hold_a ped_2 ped_2_in ped_2_out ped_2_vcm stage_probe
Xped_3 vdd vddd 0 vcm_src az_a tr_a cap_a int_a hold_a ped_3 ped_3_in ped_3_out ped_3_vcm stage_probe
Xped_4 vdd vddd 0 vcm_src az_a tr_a cap_a int_a hold_a ped_4 ped_4_in ped_4_out ped_4_vcm stage_probe
Xped_5 vdd vddd 0 vcm_src az_a tr_a cap_a int_a hold_a ped_5 ped_5_in ped_5_out ped_5_vcm stage_probe

* Gain, on a ramp of 20 mV/us that passes 1.0 V as az opens and 1.2 V as hold opens
Vgain gain_level 0 pwl(0 0.84 {t_read} 1.24)
Xgain vdd vddd 0 vcm_src az_a tr_a cap_a int_a hold_a gain_level gain_in gain_out gain_vcm stage_probe

* Output range: the input steps 2.3 V up and 1.0 V down after the reset sample, each more than
* the stage can follow
Vup up_level 0 pwl(0 0.6 9u 0.6 9.01u 2.9)
Xup vdd vddd 0 vcm_src az_a tr_a cap_a int_a hold_a up_level up_in up_out up_vcm stage_probe
Vdown down_level 0 pwl(0 1.6 9u 1.6 9.01u 0.6)
Xdown vdd vddd 0 vcm_src az_a tr_a cap_a int_a hold_a down_level down_in down_out down_vcm stage_probe

* Capped reset level: an input railed through the reset sample, then back at 1.6 V
Vcapped capped_level 0 pwl(0 2.7 9u 2.7 9.01u 1.6)
Xcapped vdd vddd 0 vcm_src az_a tr_a cap_a int_a hold_a capped_level capped_in capped_out capped_vcm stage_probe

* Kick of the stage's az and tr edges on the CTIA output, on two dark channels in high gain
* The reference channel keeps az closed, so the difference of the two CTIA outputs holds no settling.
.subckt kick_probe vdd vddd vss vref vcm_src rst_a gain_a az_a tr_a cap_a int_a hold_a
Iref iref vss 1u
Rcm vcm_src vcm 1k
Ccm vcm vss 10p
Cpd pd vss 1.3p
Xch vdd vddd vss iref vref vcm pd rst_a gain_a hold_a az_a tr_a cap_a int_a out channel_os
Cload out vss 1p
.ends kick_probe
Xkick vdd vddd 0 vref vcm_src rst_a gain_a az_a tr_a cap_a int_a hold_a kick_probe
Xkick_reference vdd vddd 0 vref vcm_src rst_a gain_a vddd vlow vddd vlow vddd kick_probe

* Kit MIM units with their series resistors raised, before any analysis
.include $RUN/mim_series.spice

.control
set num_threads=1
let omega = 2*pi*100k

* Stage load at 100 kHz
ac lin 1 100k 100k
let stage_load_ff = -imag(i(vload_in))/omega*1e15
print stage_load_ff

* Probes through one frame
tran 10n 20.5u 0 50n
let t_reset = 7.99u
let t_signal = 17.99u
let t_out = 20u
let ped_1_stage = v(ped_1_vcm) - v(ped_1_out)
let ped_2_stage = v(ped_2_vcm) - v(ped_2_out)
let ped_3_stage = v(ped_3_vcm) - v(ped_3_out)
let ped_4_stage = v(ped_4_vcm) - v(ped_4_out)
let ped_5_stage = v(ped_5_vcm) - v(ped_5_out)
let gain_stage = v(gain_vcm) - v(gain_out)
let capped_stage = v(capped_vcm) - v(capped_out)
meas tran stage_level_1_v find v(ped_1_in) at=$&t_signal
meas tran stage_out_1_v find ped_1_stage at=$&t_out
meas tran stage_level_2_v find v(ped_2_in) at=$&t_signal
meas tran stage_out_2_v find ped_2_stage at=$&t_out
meas tran stage_level_3_v find v(ped_3_in) at=$&t_signal
meas tran stage_out_3_v find ped_3_stage at=$&t_out
meas tran stage_level_4_v find v(ped_4_in) at=$&t_signal
meas tran stage_out_4_v find ped_4_stage at=$&t_out
meas tran stage_level_5_v find v(ped_5_in) at=$&t_signal
meas tran stage_out_5_v find ped_5_stage at=$&t_out
meas tran gain_start_v find v(gain_in) at=$&t_reset
meas tran gain_end_v find v(gain_in) at=$&t_signal
meas tran gain_out_v find gain_stage at=$&t_out
meas tran out_low_v find v(up_out) at=$&t_out
meas tran out_high_v find v(down_out) at=$&t_out
meas tran capped_end_v find v(capped_in) at=$&t_signal
meas tran capped_out_v find capped_stage at=$&t_out
meas tran vcm_v find v(ped_1_vcm) at=$&t_reset

* kick 2 us after tr closes, and its time from the az edge
let t_kick = 10.5u
let kick = v(xkick.xch.ctia) - v(xkick_reference.xch.ctia)
meas tran kick_v find kick at=$&t_kick
meas tran t_az_edge when v(az_a)=0.5 fall=1
let kick_delay_us = 1e6*(t_kick - t_az_edge)
print kick_delay_us
.endc
.end
