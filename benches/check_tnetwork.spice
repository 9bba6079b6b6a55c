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

* In-to-out coupling, reset open, gain closed so that t follows out
XCOUPLE in_cpl out_cpl vlow vdd vdd vlow 0 tnetwork
VIN_CPL in_cpl 0 0.9
VOUT_CPL out_cpl 0 0.9 ac 1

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

.control
set num_threads=1
option noinit

* Sum the unit capacitors
let cf = 0
let c2 = 0
let c1 = 0
op
foreach k 1 2 3 4 5 6 7 8 9 10
  let cf = cf + @c.xcouple.xcf_{$k}.c1[capacitance]
end
foreach k 1 2 3 4 5 6 7 8 9
  let c2 = c2 + @c.xcouple.xc2_{$k}.c1[capacitance]
end
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75
  let c1 = c1 + @c.xcouple.xc1_{$k}.c1[capacitance]
end
let cfb = c2*cf/(cf + c1 + c2)
let cf_ff = cf*1e15
let c2_ff = c2*1e15
let c1_ff = c1*1e15
let cfb_ff = cfb*1e15
echo "cf_ff = $&cf_ff"
echo "c2_ff = $&c2_ff"
echo "c1_ff = $&c1_ff"
echo "cfb_ff = $&cfb_ff"

* Report the temperature and the dark current
let temp_c = 27 + (v(therm) - 1)/1e-3
let idark_fa = @b.xpd.bdark[i]*1e15
let idark_expected_fa = 100*2^((temp_c - 70)/7)
echo "temp_c = $&temp_c"
echo "idark_fa = $&idark_fa"
echo "idark_expected_fa = $&idark_expected_fa"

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

* Measure the direct coupling, the in current beyond that of Cf
ac lin 1 1meg 1meg
let direct_ff = (imag(i(vin_cpl))/(2*pi*1meg) - cf)*1e15
echo "direct_ff = $&direct_ff"

* Release reset and gain on the photodiode
tran 2n 6u
meas tran vin_reset find v(in_tr) at=1.95u
meas tran vin_released find v(in_tr) at=3.9u
meas tran vt_gain find v(xtran.t) at=3.95u
meas tran vt_released find v(xtran.t) at=5.9u
let rst_charge_fc = (vin_released - vin_reset)*(1.3p + 3f + cf)*1e15
let gain_charge_fc = (vt_released - vt_gain)*(c1 + c2 + cf + 3f)*1e15
let rst_step_mv = (vin_released - vin_reset)*1e3
let gain_step_mv = (vt_released - vt_gain)*1e3
echo "rst_step_mv = $&rst_step_mv"
echo "rst_charge_fc = $&rst_charge_fc"
echo "gain_step_mv = $&gain_step_mv"
echo "gain_charge_fc = $&gain_charge_fc"
.endc

.end
