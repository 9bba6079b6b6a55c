CDS check

* Supplies and follower bias
VSUP vdd 0 {vdd}
VLOW vlow 0 0
VCAP vcap 0 2.2
XMBIAS vb vb vdd vdd sg13_hv_pmos w=4u l=4u ng=1
IBIAS vb 0 1u

* Switch resistances
XDC in_dc vcap vlow vdd vlow hr_dc hs_dc 0 cds
VIN_DC in_dc 0 1.3
ITEST_R 0 hr_dc 0
ITEST_S 0 hs_dc 0

* Load seen by the CTIA, both switches closed
XAC in_ac vcap vlow vdd vlow hr_ac hs_ac 0 cds
VIN_AC in_ac 0 1.0 ac 1
XFR_AC vdd 0 hr_ac outr_ac vb follower
XFS_AC vdd 0 hs_ac outs_ac vb follower

* Hold node capacitance with its follower, switches open
XH in_h vlow vdd vlow vdd hr_h hs_h 0 cds
VIN_H in_h 0 1.0
VHR_H hr_h 0 1.0 ac 1
VHS_H hs_h 0 1.0
XFR_H vdd 0 hr_h outr_h vb follower
XFS_H vdd 0 hs_h outs_h vb follower

* Gate drives: sr capped at 2.2 V falls at 2 us, ss falls at 4 us
VSR sr_drive 0 pwl(0 2.2 2u 2.2 2.01u 0)
RSR sr_drive sr 10k
VSR_B sr_b_drive 0 pwl(0 0 2u 0 2.01u {vdd})
RSR_B sr_b_drive sr_b 10k
VSR_BC sr_bc_drive 0 pwl(0 0 2u 0 2.01u 2.2)
RSR_BC sr_bc_drive sr_bc 10k
VSS ss_drive 0 pwl(0 {vdd} 4u {vdd} 4.01u 0)
RSS ss_drive ss 10k
VSS_B ss_b_drive 0 pwl(0 0 4u 0 4.01u {vdd})
RSS_B ss_b_drive ss_b 10k

* Injection at 1.0 V and 1.3 V, CTIA output through 1 kOhm
XA in_a sr sr_b ss ss_b hr_a hs_a 0 cds
VIN_A in_a_drive 0 1.0
RIN_A in_a_drive in_a 1k
XFR_A vdd 0 hr_a outr_a vb follower
XFS_A vdd 0 hs_a outs_a vb follower
XB in_b sr sr_b ss ss_b hr_b hs_b 0 cds
VIN_B in_b_drive 0 1.3
RIN_B in_b_drive in_b 1k
XFR_B vdd 0 hr_b outr_b vb follower
XFS_B vdd 0 hs_b outs_b vb follower

* Injection at 1.0 V with the sr dummy driven to 2.2 V only
XA2 in_a2 sr sr_bc ss ss_b hr_a2 hs_a2 0 cds
VIN_A2 in_a2_drive 0 1.0
RIN_A2 in_a2_drive in_a2 1k
XFR_A2 vdd 0 hr_a2 outr_a2 vb follower
XFS_A2 vdd 0 hs_a2 outs_a2 vb follower

* Tracking a 10 mV/us ramp through 1.3 V at 12 us
XC in_c vcap vlow vdd vlow hr_c hs_c 0 cds
VIN_C in_c_drive 0 pwl(0 1.2 2u 1.2 22u 1.4)
RIN_C in_c_drive in_c 1k
XFR_C vdd 0 hr_c outr_c vb follower
XFS_C vdd 0 hs_c outs_c vb follower

* Overload ramp from 1.0 V to 2.7 V
XD in_d vcap vlow vdd vlow hr_d hs_d 0 cds
VIN_D in_d_drive 0 pwl(0 1.0 2u 1.0 22u 2.7)
RIN_D in_d_drive in_d 1k
XFR_D vdd 0 hr_d outr_d vb follower
XFS_D vdd 0 hs_d outs_d vb follower

* Kit MIM units with their series resistors raised, before any analysis
.include mim_series.spice

.control
set num_threads=1
option noinit
let chold_ff = 0

* Resistance of sr at 1.3 V with a 2.2 V gate
dc itest_r -10n 10n 10n
let vdiff = v(hr_dc) - v(in_dc)
let sr_kohm = (vdiff[2] - vdiff[0])/20n/1e3
echo "sr_kohm = $&sr_kohm"

* Resistance of ss at 1.6 V with a full gate
alter vin_dc dc=1.6
dc itest_s -1u 1u 1u
let vdiff = v(hs_dc) - v(in_dc)
let ss_kohm = (vdiff[2] - vdiff[0])/2u/1e3
echo "ss_kohm = $&ss_kohm"

* Capacitance at the CTIA output
ac lin 1 100k 100k
let cload_pf = -imag(i(vin_ac))/(2*pi*100k)*1e12
echo "cload_pf = $&cload_pf"
let chold_ff = -imag(i(vhr_h))/(2*pi*100k)*1e15
echo "chold_ff = $&chold_ff"

tran 5n 24u
meas tran hr_a_held find v(hr_a) at=3.9u
meas tran hs_a_held find v(hs_a) at=5.9u
meas tran in_a_held find v(in_a) at=5.9u
meas tran hr_b_held find v(hr_b) at=3.9u
meas tran hs_b_held find v(hs_b) at=5.9u
meas tran in_b_held find v(in_b) at=5.9u
meas tran hr_a2_held find v(hr_a2) at=3.9u
meas tran in_a2_held find v(in_a2) at=5.9u
meas tran in_c_mid find v(in_c) at=12u
meas tran hr_c_mid find v(hr_c) at=12u
meas tran hs_c_mid find v(hs_c) at=12u
meas tran hr_d_end find v(hr_d) at=22u
meas tran hs_d_end find v(hs_d) at=22u
let sr_step_1v0_mv = (hr_a_held - in_a_held)*1e3
let ss_step_1v0_mv = (hs_a_held - in_a_held)*1e3
let sr_step_1v3_mv = (hr_b_held - in_b_held)*1e3
let ss_step_1v3_mv = (hs_b_held - in_b_held)*1e3
let sr_step_capped_dummy_mv = (hr_a2_held - in_a2_held)*1e3
let sr_lag_mv = (in_c_mid - hr_c_mid)*1e3
let ss_lag_mv = (in_c_mid - hs_c_mid)*1e3
let sr_charge_1v0_fc = sr_step_1v0_mv*chold_ff*1e-3
let ss_charge_1v0_fc = ss_step_1v0_mv*chold_ff*1e-3
let sr_charge_capped_dummy_fc = sr_step_capped_dummy_mv*chold_ff*1e-3
echo "sr_charge_1v0_fc = $&sr_charge_1v0_fc"
echo "ss_charge_1v0_fc = $&ss_charge_1v0_fc"
echo "sr_charge_capped_dummy_fc = $&sr_charge_capped_dummy_fc"
echo "sr_step_1v0_mv = $&sr_step_1v0_mv"
echo "ss_step_1v0_mv = $&ss_step_1v0_mv"
echo "sr_step_1v3_mv = $&sr_step_1v3_mv"
echo "ss_step_1v3_mv = $&ss_step_1v3_mv"
echo "sr_step_capped_dummy_mv = $&sr_step_capped_dummy_mv"
echo "sr_lag_mv = $&sr_lag_mv"
echo "ss_lag_mv = $&ss_lag_mv"
echo "hr_overload_v = $&hr_d_end"
echo "hs_overload_v = $&hs_d_end"
.endc

.end
