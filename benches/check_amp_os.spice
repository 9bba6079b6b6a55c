Offset-storing CDS amplifier gain and loop check
.include cds_os_drive.spice

* Supplies and reference
VSUP vdd 0 {vdd}
VLOGIC vddd 0 {vddd}
VCM vcm 0 2.2
VOPEN open 0 0

* Amplifier alone, its output held at vcm + level by a DC loop
* The inductor closes the loop for the operating point and opens it for the AC analysis.
Xbias vdd 0 vbp vbpc vbn vbnc vclamp bias
Iref vbp 0 1u
VAMP_IN amp_inp vcm dc 0 ac 1
VLEVEL amp_out amp_level dc 0
LSERVO amp_level amp_inn 1e12
CSERVO amp_inn 0 1
Xamp vdd 0 amp_inp amp_inn amp_out vbp vbn amp_os
CAMP_LOAD amp_out 0 1p

* Stage in its az state: az, cap and hold closed
XAZ vdd vdd vddd 0 in_az vcm vcm_amp_az out_az vddd open vddd open vddd cds_os_drive
VIN_AZ in_az_drive 0 0.9
RIN_AZ in_az_drive in_az 1k
VINJ_AZ vcm_amp_az vcm dc 0 ac 0

* Stage in its tr state: tr, int and hold closed
* Nothing sets x at DC in this state, so 1 TOhm from out, through a level shift, holds the
* output at vcm + shift for the operating point and leaves the loop untouched above 1 Hz.
XTR vdd vdd vddd 0 in_tr vcm vcm_amp_tr out_tr open vddd open vddd vddd cds_os_drive
VIN_TR in_tr_drive 0 0.9
RIN_TR in_tr_drive in_tr 1k
VINJ_TR vcm_amp_tr vcm dc 0 ac 0
VSHIFT out_tr tr_level dc 0
RDC tr_level xtr.xcds.x 1e12

* Kit MIM units with their series resistors raised, before any analysis
.include mim_series.spice

.control
set num_threads=1
option noinit

* Open-loop gain from vcm - 1.0 V to vcm + 0.1 V at the output
set gains = ( )
foreach level -1.0 -0.6 -0.2 0.1
  alter vlevel dc=$level
  op
  let out_level = v(amp_out)
  ac dec 10 1 10
  let gain = mag(v(amp_out)[0])
  echo "amp_out = $&op.out_level"
  echo "gain = $&gain"
  set gains = ( $gains $&gain )
  destroy all
end
compose amp_gains values $gains
let dc_gain_min = minimum(amp_gains)
let dc_gain_low = amp_gains[0]
let dc_gain_high = amp_gains[3]
echo "dc_gain_min = $&dc_gain_min"
echo "dc_gain_low = $&dc_gain_low"
echo "dc_gain_high = $&dc_gain_high"

* Loop gain from the voltage at x over a drive at the non-inverting input, x = vp T/(1 + T)
alter vinj_az ac=1
ac dec 40 1 1g
let x_ratio = v(xaz.xcds.x)/v(vcm_amp_az)
let loop = x_ratio/(1 - x_ratio)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac az_loop_gain_db find loop_db at=1
meas ac az_ugf_hz when loop_db=0
meas ac az_phase_deg find loop_deg when loop_db=0
let az_pm_deg = 180 + az_phase_deg
echo "az_pm_deg = $&az_pm_deg"
alter vinj_az ac=0

* The same in the tr state with the output at vcm and at vcm - 0.8 V
alter vinj_tr ac=1
set tr_margins = ( )
foreach shift 0 -0.8
  alter vshift dc=$shift
  op
  let out_tr_level = v(out_tr)
  ac dec 40 1 1g
  let x_ratio = v(xtr.xcds.x)/v(vcm_amp_tr)
  let loop = x_ratio/(1 - x_ratio)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac tr_loop_gain_db find loop_db at=1
  meas ac tr_ugf_hz when loop_db=0
  meas ac tr_phase_deg find loop_deg when loop_db=0
  let tr_pm_deg = 180 + tr_phase_deg
  echo "out_tr = $&op.out_tr_level"
  echo "tr_pm_deg = $&tr_pm_deg"
  set tr_margins = ( $tr_margins $&tr_pm_deg )
end
compose tr_pm values $tr_margins
let tr_pm_dark_deg = tr_pm[0]
let tr_pm_bright_deg = tr_pm[1]
echo "tr_pm_dark_deg = $&tr_pm_dark_deg"
echo "tr_pm_bright_deg = $&tr_pm_bright_deg"
.endc

.end
