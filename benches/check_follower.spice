Follower check

* Supplies
VSUP vdd 0 {vdd}
VSENSE vdd vdd_dut 0

* Bias from a diode-connected 4u/4u PMOS carrying 1 uA, as in the bias block
XMBIAS vb vb vdd vdd sg13_hv_pmos w=4u l=4u ng=1
IBIAS vb 0 1u

* Input from a 100 fF hold node, steps of 0.5 V with 10 ns edges
VIN in_drive 0 dc 1.0 pwl(0 1.0 2u 1.0 2.01u 1.5 6u 1.5 6.01u 1.0)
RIN in_drive in 10k
CHOLD in 0 100f

* Follower loaded by the next stage
XDUT vdd_dut 0 in out vb follower
CLOAD out 0 1p

.control
set num_threads=1
option noinit

* Sweep the input over the output window of the CTIA
dc vin 0.85 1.6 0.01
let slope = deriv(v(out))
let gain_min = minimum(slope)
let gain_at_low = slope[5]
let gain_at_high = slope[75]
let out_at_low = v(out)[5]
let out_at_high = v(out)[75]
let headroom = v(vdd)[75] - v(out)[75]
let ibias_low_ua = i(vsense)[5]*1e6
let ibias_high_ua = i(vsense)[75]*1e6
echo "gain_min = $&gain_min"
echo "gain_at_low = $&gain_at_low"
echo "gain_at_high = $&gain_at_high"
echo "out_at_low = $&out_at_low"
echo "out_at_high = $&out_at_high"
echo "headroom = $&headroom"
echo "ibias_low_ua = $&ibias_low_ua"
echo "ibias_high_ua = $&ibias_high_ua"

* Find the largest departure from the line through the end points
let line = v(out)[0] + (v(out)[75] - v(out)[0])*(v(in) - 0.85)/0.75
let nonlinearity_mv = maximum(abs(v(out) - line))*1e3
echo "nonlinearity_mv = $&nonlinearity_mv"

* Step up and down by 0.5 V, settled within 1 mV
tran 2n 10u
meas tran final_rise find v(out) at=5.9u
meas tran final_fall find v(out) at=9.9u
let target_rise = final_rise - 1m
let target_fall = final_fall + 1m
meas tran settled_rise when v(out)=$&target_rise rise=1 td=2u
meas tran settled_fall when v(out)=$&target_fall fall=1 td=6u
meas tran out_rise_1us find v(out) at=3.01u
meas tran out_fall_1us find v(out) at=7.01u
let settle_rise_ns = (settled_rise - 2u)*1e9
let settle_fall_ns = (settled_fall - 6u)*1e9
let error_rise_1us_mv = abs(out_rise_1us - final_rise)*1e3
let error_fall_1us_mv = abs(out_fall_1us - final_fall)*1e3
echo "settle_rise_ns = $&settle_rise_ns"
echo "settle_fall_ns = $&settle_fall_ns"
echo "error_rise_1us_mv = $&error_rise_1us_mv"
echo "error_fall_1us_mv = $&error_fall_1us_mv"
.endc

.end
