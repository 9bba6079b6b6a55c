T-network check

.include $ROOT/benches/detector.spice

* Supplies
VSUP vdd 0 {vdd}
VREF vref 0 0.9
VLOW vlow 0 0

* Reset switch resistance, switches closed, test current into in
XDC in_dc out_dc vdd vlow vdd vlow 0 tnetwork
ITEST 0 in_dc 0
VOUT_DC out_dc 0 0.9

* Gain switch pole, reset open, gain closed, in held at 0.9 V
XPOLE in_pole out_pole vlow vdd vdd vlow 0 tnetwork
VIN_POLE in_pole 0 0.9
VOUT_POLE out_pole 0 0.9 ac 1

* Capacitance at in, reset open, gain closed, out held at 0.9 V
XCIN in_cin out_cin vlow vdd vdd vlow 0 tnetwork
VIN_CIN in_cin 0 0.9 ac 1
VOUT_CIN out_cin 0 0.9

* Reset and gain release on the photodiode, out held at 0.9 V
XTRAN in_tr out_tr rst rst_b gain gain_b 0 tnetwork
XPD in_tr light 0 detector
VLIGHT light 0 0
ROUT_TR out_tr vref 100
VRST rst_drive 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
RRST rst_drive rst 10k
VRST_B rst_b_drive 0 pwl(0 0 2u 0 2.01u {vdd})
RRST_B rst_b_drive rst_b 10k
VGAIN gain_drive 0 pwl(0 {vdd} 4u {vdd} 4.01u 0)
RGAIN gain_drive gain 10k
VGAIN_B gain_b_drive 0 pwl(0 0 4u 0 4.01u {vdd})
RGAIN_B gain_b_drive gain_b 10k

* Thermometer, a 1 kOhm resistor with tc1 = 1e-3 carrying 1 mA
ITHERM 0 therm 1m
RTHERM therm 0 1k tc1=1e-3

* Kit MIM units with their series resistors raised, before any analysis
.include mim_series.spice

.control
set num_threads=1
option noinit

let cin = 0
op

* Report the temperature and the dark current
let temp_c = 27 + (v(therm) - 1)/1e-3
let idark_fa = @b.xpd.bdark[i]*1e15
let idark_expected_fa = 100*2^((temp_c - 70)/7)
echo "temp_c = $&temp_c"
echo "idark_fa = $&idark_fa"
echo "idark_expected_fa = $&idark_expected_fa"

* Find the capacitance at in, which holds the reset charge with the detector
ac lin 1 1meg 1meg
let cin = -imag(i(vin_cin))/(2*pi*1meg)
let cin_ff = cin*1e15
echo "cin_ff = $&cin_ff"

* Measure the reset switch resistance
dc itest -1u 1u 1u
let vdiff = v(in_dc) - v(out_dc)
let rst_ohm = (vdiff[2] - vdiff[0])/2u
echo "rst_ohm = $&rst_ohm"

* Find the gain switch pole from the phase of t at 1 MHz, out at 0.9 V and 1.6 V
ac lin 1 1meg 1meg
let gain_pole_mhz_low = 1/(-imag(v(xpole.t)/v(out_pole)))
echo "gain_pole_mhz_low = $&gain_pole_mhz_low"
alter vout_pole dc=1.6
ac lin 1 1meg 1meg
let gain_pole_mhz_high = 1/(-imag(v(xpole.t)/v(out_pole)))
echo "gain_pole_mhz_high = $&gain_pole_mhz_high"

* Release reset and gain on the photodiode
tran 2n 6u
meas tran vin_reset find v(in_tr) at=1.95u
meas tran vin_released find v(in_tr) at=3.9u
meas tran vt_gain find v(xtran.t) at=3.95u
meas tran vt_released find v(xtran.t) at=5.9u
let rst_charge_fc = (vin_released - vin_reset)*(1.3p + cin)*1e15
let rst_step_mv = (vin_released - vin_reset)*1e3
let gain_step_mv = (vt_released - vt_gain)*1e3
echo "rst_step_mv = $&rst_step_mv"
echo "rst_charge_fc = $&rst_charge_fc"
echo "gain_step_mv = $&gain_step_mv"
.endc

.end
