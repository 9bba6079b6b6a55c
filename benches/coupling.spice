T-network feedback and coupling capacitances
.include blocks.spice

* Supplies and switch drives, reset open in every copy
VSUP vdd 0 {vdd}
VLOW vlow 0 0

* Gain open, out driven
XOPEN in_open out_open vlow vdd vlow vdd 0 tnetwork
VIN_OPEN in_open 0 0.9
VOUT_OPEN out_open 0 0.9 ac 1

* Gain closed, out driven
XCLOSED in_closed out_closed vlow vdd vdd vlow 0 tnetwork
VIN_CLOSED in_closed 0 0.9
VOUT_CLOSED out_closed 0 0.9 ac 1

* Gain open, in driven
XBACK in_back out_back vlow vdd vlow vdd 0 tnetwork
VIN_BACK in_back 0 0.9 ac 1
VOUT_BACK out_back 0 0.9

* Hold t at the out level for the operating point of the open copies. The 1 TOhm paths are
* noiseless and six decades above the reactance of t at 1 MHz.
RDC_OPEN xopen.t out_open 1e12 noisy=0
RDC_BACK xback.t out_back 1e12 noisy=0

* Kit MIM units with their series resistors raised, before any analysis
.include mim_series.spice

.control
set num_threads=1
save i(vin_open) i(vin_closed) i(vout_back) v(xopen.t) v(xclosed.t) v(xback.t)
ac lin 1 1meg 1meg
let omega = 2*pi*1meg

* Feedback capacitances: current into the source that holds in at AC ground
let cfb = imag(i(vin_open))/omega
let cf_low = imag(i(vin_closed))/omega

* Capacitance of t to in and the direct in-to-out part, from the two gain states
let t_open = real(v(xopen.t))
let t_closed = real(v(xclosed.t))
let c_t_in = (cf_low - cfb)/(t_closed - t_open)
let c_in_out = cfb - c_t_in*t_open

* Total capacitance of t from the divider seen from in, then t to out and to vss
let t_total = c_t_in/real(v(xback.t))
let c_t_out = t_open*t_total
let c_t_vss = t_total - c_t_in - c_t_out

let cfb_ff = 1e15*cfb
let cf_low_ff = 1e15*cf_low
let in_out_ff = 1e15*abs(c_in_out)
let t_in_ff = 1e15*c_t_in
let t_out_ff = 1e15*c_t_out
let t_vss_ff = 1e15*c_t_vss
echo "cf_low_ff = $&cf_low_ff"
echo "cfb_ff = $&cfb_ff"
echo "in_out_ff = $&in_out_ff"
echo "t_in_ff = $&t_in_ff"
echo "t_out_ff = $&t_out_ff"
echo "t_vss_ff = $&t_vss_ff"
.endc
.end
