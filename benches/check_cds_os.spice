Offset-storing CDS check
.include cds_os_drive.spice

* Supplies and reference
VSUP vdd 0 {vdd}
VLOGIC vddd 0 {vddd}
VCM vcm_src 0 2.2
RCM vcm_src vcm 1k
CCM vcm 0 10p

* Sequencer phases on vddd, 2 ns edges through 1 kOhm
* az opens at 20 us (P0), tr and int close and cap opens at 20.5 us (N0), the read runs from
* 40 us to 43 us (P1), and az and cap close again at 43.5 us (N1).
VAZ az_drive 0 pwl(0 {vddd} 20u {vddd} 20.002u 0 43.5u 0 43.502u {vddd})
RAZ az_drive az 1k
VCAP cap_drive 0 pwl(0 {vddd} 20.5u {vddd} 20.502u 0 43.5u 0 43.502u {vddd})
RCAP cap_drive cap 1k
VTR tr_drive 0 pwl(0 0 20.5u 0 20.502u {vddd} 43u {vddd} 43.002u 0)
RTR tr_drive tr 1k
VSS ss_drive 0 pwl(0 {vddd} 40u {vddd} 40.002u 0 43u 0 43.002u {vddd})
RSS ss_drive ss 1k

* Ramp of 10 mV/us from 0.9 V, starting during the reset sample as the settle ramp does
XRAMP vdd vdd vddd 0 in_ramp vcm vcm out_ramp az tr cap tr ss cds_os_drive
VIN_RAMP in_ramp_drive 0 pwl(0 0.9 18u 0.9 45u 1.17)
RIN_RAMP in_ramp_drive in_ramp 1k

* Dark, supply current read here
XDARK vdd vdd_dark vddd 0 in_dark vcm vcm out_dark az tr cap tr ss cds_os_drive
VSENSE vdd vdd_dark 0
VIN_DARK in_dark 0 0.9

* The ramp again, with 24 mV in series with the amplifier's non-inverting input
XOFFSET vdd vdd vddd 0 in_offset vcm vcm_offset out_offset az tr cap tr ss cds_os_drive
VOFFSET vcm_offset vcm 24m
VIN_OFFSET in_offset_drive 0 pwl(0 0.9 18u 0.9 45u 1.17)
RIN_OFFSET in_offset_drive in_offset 1k

* CTIA reset to 0.9 V, then railed high from 3 us, through the reset sample and after
XOVER vdd vdd vddd 0 in_over vcm vcm out_over az tr cap tr ss cds_os_drive
VIN_OVER in_over_drive 0 pwl(0 0.9 1u 0.9 3u 2.6)
RIN_OVER in_over_drive in_over 1k

* Step of 0.2 V at 26 us, for the output's settling into 1 pF
XSTEP vdd vdd vddd 0 in_step vcm vcm out_step az tr cap tr ss cds_os_drive
VIN_STEP in_step_drive 0 pwl(0 0.9 26u 0.9 26.005u 1.1)
RIN_STEP in_step_drive in_step 1k

* Dark, from a source as weak as the CTIA output at the hold edge
* The CTIA's closed-loop output impedance is several MOhm, so on the nanosecond scale of a switch
* edge its output is a small capacitance, and the hold switch's charge divides differently than
* with a stiff source.
XWEAK vdd vdd vddd 0 in_weak vcm vcm out_weak az tr cap tr ss cds_os_drive
VIN_WEAK in_weak_drive 0 0.9
RIN_WEAK in_weak_drive in_weak 1meg
CIN_WEAK in_weak 0 30f

* Kit MIM units with their series resistors raised, before any analysis
.include mim_series.spice

.control
set num_threads=1
option noinit
save v(vdd) v(vcm) v(in_ramp) v(in_offset) v(in_dark) v(out_ramp) v(out_dark) v(out_offset) v(out_over) v(out_step) v(out_weak) i(vsense) v(xramp.az_hb) v(xramp.hold_h) v(xover.xcds.plate)
tran 5n 45u 0 10n

* Sampling instants at the shifter outputs
let half = v(vdd)[0]/2
meas tran t_az when v(xramp.az_hb)=$&half rise=1
meas tran t_hold when v(xramp.hold_h)=$&half fall=1
let t_read = t_hold + 2u
let t_settled = t_hold + 1u
let t_end = 42.99e-6

* Gain, from the ramp and the dark frame
* The inputs are read 20 ns ahead of the edges, before the switches kick them.
let t_az_before = t_az - 20e-9
let t_hold_before = t_hold - 20e-9
meas tran in_ramp_reset find v(in_ramp) at=$&t_az_before
meas tran in_ramp_signal find v(in_ramp) at=$&t_hold_before
meas tran in_dark_reset find v(in_dark) at=$&t_az_before
meas tran in_dark_signal find v(in_dark) at=$&t_hold_before
let ramp_cds = v(vcm) - v(out_ramp)
let dark_cds = v(vcm) - v(out_dark)
meas tran cds_ramp find ramp_cds at=$&t_read
meas tran cds_dark find dark_cds at=$&t_read
let gain = (cds_ramp - cds_dark)/((in_ramp_signal - in_ramp_reset) - (in_dark_signal - in_dark_reset))
echo "gain = $&gain"

* Pedestal, signed
let pedestal_mv = 1000*cds_dark
echo "pedestal_mv = $&pedestal_mv"
let weak_cds = v(vcm) - v(out_weak)
meas tran cds_weak find weak_cds at=$&t_read
let pedestal_weak_source_mv = 1000*cds_weak
echo "pedestal_weak_source_mv = $&pedestal_weak_source_mv"

* Offset of 24 mV in series with vcm_amp
let offset_cds = v(vcm) - v(out_offset)
meas tran cds_offset find offset_cds at=$&t_read
let offset_shift_mv = 1000*abs(cds_offset - cds_ramp)
echo "offset_shift_mv = $&offset_shift_mv"

* Droop of the held output from 1 us into the read to its end
meas tran out_settled find v(out_ramp) at=$&t_settled
meas tran out_end find v(out_ramp) at=$&t_end
let droop_mv = 1000*abs(out_end - out_settled)
echo "droop_mv = $&droop_mv"

* Settling of the 0.2 V step to 0.1%, the last time out lies outside the band
meas tran out_step_final find v(out_step) at=36u
let outside = (abs(v(out_step) - out_step_final) gt 0.2m) * (time gt 26u) * (time lt 36u)
let settle_ns = (maximum(outside*time) - 26u)*1e9
echo "settle_ns = $&settle_ns"

* Overload
meas tran plate_capped find v(xover.xcds.plate) at=$&t_az
let over_cds = v(vcm) - v(out_over)
meas tran cds_over find over_cds at=$&t_read
let overload_mv = 1000*cds_over
echo "overload_mv = $&overload_mv"

* Supply current of the stage in the reset phase
meas tran isupply avg i(vsense) from=5u to=19u
let supply_ua = 1e6*isupply
echo "supply_ua = $&supply_ua"
.endc

.end
