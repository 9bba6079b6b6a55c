Sequencer and level shifter check

.include sequencer.spice

* Supplies
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd_ls 10
vvddd vddd 0 {vddd}

* Weak supply for the sr shifter, a 0.5 uA replica bias near 2.2 V
iweak vdd_ls vweak 0.5u
xrep1 vweak vweak rep1 0 sg13_hv_nmos w=2u l=0.5u
xrep2 rep1 rep1 rep2 0 sg13_hv_nmos w=2u l=0.5u
xrep3 rep2 rep2 0 0 sg13_hv_nmos w=2u l=0.5u
cweak vweak 0 1p

* Release reset at 0.2 us, so that the first frame starts at 2.5 us, then one low-gain frame and
* high-gain frames
* gain_low moves in mid-frame at 20 us and 115 us, so neither frame may follow it
vrstn rst_n 0 pwl(0 0 0.2u 0 0.205u {vddd})
vgainlow gain_low 0 pwl(0 {vddd} 20u {vddd} 20.005u 0 115u 0 115.005u {vddd})

xseq vddd 0 rst_n gain_low rst gain sr ss valid az tr cap int sequencer_bench

* Level shifters, each supply pin through its own ammeter
vi_rst vdd_ls p_rst 0
vi_gain vdd_ls p_gain 0
vi_sr vweak p_sr 0
vi_ss vdd_ls p_ss 0
vi_vddd vddd p_vddd 0
xls_rst p_rst p_vddd 0 rst rst_hi rst_hi_b level_shifter
xls_gain p_gain p_vddd 0 gain gain_hi gain_hi_b level_shifter
xls_sr p_sr p_vddd 0 sr sr_hi sr_hi_b level_shifter
xls_ss p_ss p_vddd 0 ss ss_hi ss_hi_b level_shifter

* Offset-storing stage's shifters as in channel_os, cap from the vclamp replica
vi_az vdd_ls p_az 0
vi_tr vdd_ls p_tr 0
vi_cap vweak p_cap 0
vi_int vdd_ls p_int 0
xls_az p_az p_vddd 0 az az_hi az_hi_b level_shifter
xls_tr p_tr p_vddd 0 tr tr_hi tr_hi_b level_shifter
xls_cap p_cap p_vddd 0 cap cap_hi cap_hi_b level_shifter
xls_int p_int p_vddd 0 int int_hi int_hi_b level_shifter

* Switch gates on y, half-size dummies on y_b, channels at 1 V
vchan chan 0 1
xsw_rst chan rst_hi chan 0 sg13_hv_nmos w=4u l=0.45u
xsw_gain chan gain_hi chan 0 sg13_hv_nmos w=4u l=0.45u
xsw_sr chan sr_hi chan 0 sg13_hv_nmos w=4u l=0.45u
xsw_ss chan ss_hi chan 0 sg13_hv_nmos w=4u l=0.45u
xdum_rst chan rst_hi_b chan 0 sg13_hv_nmos w=2u l=0.45u
xdum_gain chan gain_hi_b chan 0 sg13_hv_nmos w=2u l=0.45u
xdum_sr chan sr_hi_b chan 0 sg13_hv_nmos w=2u l=0.45u
xdum_ss chan ss_hi_b chan 0 sg13_hv_nmos w=2u l=0.45u

* Transmission gates near vcm on az, tr and int, an NMOS switch with its dummy on cap
vchan_cm chan_cm 0 2.2
xsw_az chan_cm az_hi chan_cm 0 sg13_hv_nmos w=4u l=0.45u $ as the passive switches' load
xsw_az_p chan_cm az_hi_b chan_cm vdd_ls sg13_hv_pmos w=4u l=0.4u $ PMOS half of the gate, same width
xsw_tr chan_cm tr_hi chan_cm 0 sg13_hv_nmos w=4u l=0.45u $ as xsw_az
xsw_tr_p chan_cm tr_hi_b chan_cm vdd_ls sg13_hv_pmos w=4u l=0.4u $ as xsw_az_p
xsw_int chan_cm int_hi chan_cm 0 sg13_hv_nmos w=4u l=0.45u $ as xsw_az
xsw_int_p chan_cm int_hi_b chan_cm vdd_ls sg13_hv_pmos w=4u l=0.4u $ as xsw_az_p
xsw_cap chan cap_hi chan 0 sg13_hv_nmos w=4u l=0.45u $ as the passive switches' load
xdum_cap chan cap_hi_b chan 0 sg13_hv_nmos w=2u l=0.45u $ half size

* Wire estimates
cw_rst rst_hi 0 3f
cw_gain gain_hi 0 3f
cw_sr sr_hi 0 3f
cw_ss ss_hi 0 3f
cw_rst_b rst_hi_b 0 3f
cw_gain_b gain_hi_b 0 3f
cw_sr_b sr_hi_b 0 3f
cw_ss_b ss_hi_b 0 3f
cw_az az_hi 0 3f
cw_tr tr_hi 0 3f
cw_cap cap_hi 0 3f
cw_int int_hi 0 3f
cw_az_b az_hi_b 0 3f
cw_tr_b tr_hi_b 0 3f
cw_cap_b cap_hi_b 0 3f
cw_int_b int_hi_b 0 3f

.control
save vddd vdd_ls vweak rst gain sr ss valid rst_hi gain_hi sr_hi ss_hi
+ az tr cap int az_hi tr_hi cap_hi int_hi
+ vi_rst#branch vi_gain#branch vi_sr#branch vi_ss#branch vi_vddd#branch
+ vi_az#branch vi_tr#branch vi_cap#branch vi_int#branch
tran 20n 130u

let half = v(vddd)[0] / 2
let half_hv = v(vdd_ls)[0] / 2
let half_weak = v(vweak)[0] / 2

* Check the reset state before the first frame
meas tran reset_rst_min min v(rst) from=0 to=2u
meas tran reset_gain_min min v(gain) from=0 to=2u
meas tran reset_sr_min min v(sr) from=0 to=2u
meas tran reset_ss_min min v(ss) from=0 to=2u
meas tran reset_valid_max max v(valid) from=0 to=2u
meas tran reset_az_min min v(az) from=0 to=2u
meas tran reset_tr_max max v(tr) from=0 to=2u
meas tran reset_cap_min min v(cap) from=0 to=2u
meas tran reset_int_max max v(int) from=0 to=2u

* Find the sequencer edges on vddd
meas tran rst_fall1 when v(rst)=$&half fall=1
meas tran rst_fall2 when v(rst)=$&half fall=2
meas tran rst_fall3 when v(rst)=$&half fall=3
meas tran rst_rise2 when v(rst)=$&half rise=1 td=1u
meas tran rst_rise3 when v(rst)=$&half rise=2 td=1u
meas tran gain_fall2 when v(gain)=$&half fall=1
meas tran gain_fall3 when v(gain)=$&half fall=2
meas tran gain_rise3 when v(gain)=$&half rise=1 td=1u
meas tran gain_min_frame1 min v(gain) from=3u to=38u
meas tran sr_fall1 when v(sr)=$&half fall=1
meas tran sr_fall2 when v(sr)=$&half fall=2
meas tran ss_fall1 when v(ss)=$&half fall=1
meas tran ss_fall2 when v(ss)=$&half fall=2
meas tran valid_rise1 when v(valid)=$&half rise=1
meas tran valid_fall1 when v(valid)=$&half fall=1
meas tran valid_rise2 when v(valid)=$&half rise=2
meas tran valid_fall2 when v(valid)=$&half fall=2

* Convert to clock cycles
let frame_low_cycles = (rst_fall2 - rst_fall1) * 1e6
let release_settle_low_cycles = (sr_fall1 - rst_fall1) * 1e6
let integrate_low_cycles = (ss_fall1 - sr_fall1) * 1e6
let read_low_cycles = (valid_fall1 - valid_rise1) * 1e6
let reset_cycles = (rst_fall2 - rst_rise2) * 1e6
let release_cycles = (gain_fall2 - rst_fall2) * 1e6
let settle_high_cycles = (sr_fall2 - gain_fall2) * 1e6
let integrate_high_cycles = (ss_fall2 - sr_fall2) * 1e6
let read_high_cycles = (valid_fall2 - valid_rise2) * 1e6
let frame_high_cycles = (rst_fall3 - rst_fall2) * 1e6
let release_frame3_cycles = (gain_fall3 - rst_fall3) * 1e6
let gain_to_rst_close_ns = (gain_rise3 - rst_rise3) * 1e9
print frame_low_cycles release_settle_low_cycles integrate_low_cycles read_low_cycles
print reset_cycles release_cycles settle_high_cycles integrate_high_cycles read_high_cycles
print frame_high_cycles release_frame3_cycles gain_to_rst_close_ns

* Measure shifter delays, 50 % of vddd to 50 % of each shifter's supply
meas tran ls_rst_rise trig v(rst) val=$&half rise=1 td=1u targ v(rst_hi) val=$&half_hv rise=1 td=1u
meas tran ls_rst_fall trig v(rst) val=$&half fall=1 targ v(rst_hi) val=$&half_hv fall=1
meas tran ls_sr_rise trig v(sr) val=$&half rise=1 td=1u targ v(sr_hi) val=$&half_weak rise=1 td=1u
meas tran ls_sr_fall trig v(sr) val=$&half fall=1 targ v(sr_hi) val=$&half_weak fall=1
meas tran ls_ss_rise trig v(ss) val=$&half rise=1 td=1u targ v(ss_hi) val=$&half_hv rise=1 td=1u
meas tran ls_ss_fall trig v(ss) val=$&half fall=1 targ v(ss_hi) val=$&half_hv fall=1
meas tran ls_gain_rise trig v(gain) val=$&half rise=1 td=1u targ v(gain_hi) val=$&half_hv rise=1 td=1u
meas tran ls_gain_fall trig v(gain) val=$&half fall=1 targ v(gain_hi) val=$&half_hv fall=1
let ls_rst_rise_ns = ls_rst_rise * 1e9
let ls_rst_fall_ns = ls_rst_fall * 1e9
let ls_sr_rise_ns = ls_sr_rise * 1e9
let ls_sr_fall_ns = ls_sr_fall * 1e9
let ls_ss_rise_ns = ls_ss_rise * 1e9
let ls_ss_fall_ns = ls_ss_fall * 1e9
let ls_gain_rise_ns = ls_gain_rise * 1e9
let ls_gain_fall_ns = ls_gain_fall * 1e9
print ls_rst_rise_ns ls_rst_fall_ns ls_sr_rise_ns ls_sr_fall_ns
print ls_ss_rise_ns ls_ss_fall_ns ls_gain_rise_ns ls_gain_fall_ns

* Measure the slow edge, 10 % to 90 %
let edge_low = 0.1 * v(vdd_ls)[0]
let edge_high = 0.9 * v(vdd_ls)[0]
meas tran rst_hi_rise trig v(rst_hi) val=$&edge_low rise=1 td=1u targ v(rst_hi) val=$&edge_high rise=1 td=1u
let rst_hi_rise_ns = rst_hi_rise * 1e9
print rst_hi_rise_ns

* Measure the dead times of the offset-storing stage's switches at the shifter outputs, 50 % of
* each shifter's supply, in the low-gain frame and the first high-gain frame
meas tran az_open1 when v(az_hi)=$&half_hv fall=1
meas tran az_open2 when v(az_hi)=$&half_hv fall=2
meas tran az_close1 when v(az_hi)=$&half_hv rise=1 td=2u
meas tran az_close2 when v(az_hi)=$&half_hv rise=2 td=2u
meas tran tr_close1 when v(tr_hi)=$&half_hv rise=1 td=2u
meas tran tr_close2 when v(tr_hi)=$&half_hv rise=2 td=2u
meas tran tr_open1 when v(tr_hi)=$&half_hv fall=1 td=2u
meas tran tr_open2 when v(tr_hi)=$&half_hv fall=2 td=2u
meas tran int_close1 when v(int_hi)=$&half_hv rise=1 td=2u
meas tran int_close2 when v(int_hi)=$&half_hv rise=2 td=2u
meas tran int_open1 when v(int_hi)=$&half_hv fall=1 td=2u
meas tran int_open2 when v(int_hi)=$&half_hv fall=2 td=2u
meas tran cap_open1 when v(cap_hi)=$&half_weak fall=1
meas tran cap_open2 when v(cap_hi)=$&half_weak fall=2
compose dead_az_tr values (tr_close1 - az_open1) (tr_close2 - az_open2)
compose dead_tr_az values (az_close1 - tr_open1) (az_close2 - tr_open2)
compose dead_az_int values (int_close1 - az_open1) (int_close2 - az_open2)
compose dead_int_az values (az_close1 - int_open1) (az_close2 - int_open2)
compose dead_az_cap values (cap_open1 - az_open1) (cap_open2 - az_open2)
let dead_az_tr_ns = minimum(dead_az_tr) * 1e9
let dead_tr_az_ns = minimum(dead_tr_az) * 1e9
let dead_az_int_ns = minimum(dead_az_int) * 1e9
let dead_int_az_ns = minimum(dead_int_az) * 1e9
let dead_az_cap_ns = minimum(dead_az_cap) * 1e9
print dead_az_tr_ns dead_tr_az_ns dead_az_int_ns dead_int_az_ns dead_az_cap_ns

* Integrate the charge from the weak supply pin per transition
meas tran q_weak_fall integ i(vi_sr) from=87.4u to=88.4u
meas tran q_weak_rise integ i(vi_sr) from=38.4u to=39.4u
meas tran vweak_min min v(vweak) from=10u to=130u
meas tran vweak_max max v(vweak) from=10u to=130u
let q_weak_fall_fc = abs(q_weak_fall) * 1e15
let q_weak_rise_fc = abs(q_weak_rise) * 1e15
print q_weak_fall_fc q_weak_rise_fc

* Find the worst static current over quiet windows, both states of every shifter
let static_worst = 0
foreach start 20e-6 36.6e-6 39.5e-6 50e-6 95e-6
  let t_from = $start
  let t_to = $start + 1.5e-6
  foreach pin vi_rst vi_gain vi_sr vi_ss vi_az vi_tr vi_cap vi_int vi_vddd
    meas tran i_pin avg i($pin) from=$&t_from to=$&t_to
    let i_abs = abs(i_pin)
    compose pair values $&static_worst $&i_abs
    let static_worst = maximum(pair)
  end
end
let static_worst_na = static_worst * 1e9
print static_worst_na

rusage time
.endc

.end
