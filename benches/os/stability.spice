CTIA loop gain in the reset phase, offset-storing stage as its load
.include ../blocks.spice
.include ../detector.spice

* supplies, references and bias
.include supplies.spice

* reset phase: rst, gain, az, cap and hold closed, tr and int open
Vclose close_src 0 {vddd}
Rclose close_src close 1k
Vopen open_src 0 0
Ropen open_src open 1k

* channel blocks, with the OTA's inverting input taken out of the loop
Xbias vdd 0 iref vbpc vbn vbnc vclamp bias
Xota vdd 0 vref inn ctia iref vbpc vbn vbnc ota
Xtnet pd ctia rst_h rst_hb gain_h gain_hb 0 tnetwork

* undrawn OTA to T-network join, as estimated in the channel
Cjoin_in inn 0 1f
Cjoin_out ctia 0 1f
Cjoin_in_out inn ctia 0.005f

* stage in its az state, as in channel_os
Xcds vdd 0 ctia az_h az_hb tr_h tr_hb cap_h cap_hb int_h int_hb hold_h hold_hb vcm vcm out iref vbn cds_os
Xshift_rst vdd vddd 0 close rst_h rst_hb level_shifter
Xshift_gain vdd vddd 0 close gain_h gain_hb level_shifter
Xshift_az vdd vddd 0 close az_h az_hb level_shifter
Xshift_tr vdd vddd 0 open tr_h tr_hb level_shifter
Xshift_cap vclamp vddd 0 close cap_h cap_hb level_shifter
Xshift_int vdd vddd 0 open int_h int_hb level_shifter
Xshift_hold vdd vddd 0 close hold_h hold_hb level_shifter
Cload out 0 1p
Vlight light 0 0
Xdet pd light 0 detector

* loop break, voltage and current injection
Vinj pd inn dc 0 ac 0
Iinj 0 inn dc 0 ac 0

* Kit MIM units with their series resistors raised, before any analysis
.include ../mim_series.spice

.control
save v(pd) v(inn) i(vinj) v(ctia) v(out)
op
print v(ctia) v(pd) v(out)
alter vinj ac = 1
ac dec 40 1 1g
let v_inn1 = v(inn)
let v_pd1 = v(pd)
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1 1g
let i_inj2 = i(vinj)

* Middlebrook's double injection, exact for a bilateral break
let t_v = -ac1.v_pd1/ac1.v_inn1
let t_i = -i_inj2/(i_inj2 + 1)
let loop = (t_v*t_i - 1)/(t_v + t_i + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain_db find loop_db at=1
meas ac ugf_hz when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0
let pm_deg = 180 + phase_deg
print pm_deg
.endc
.end
