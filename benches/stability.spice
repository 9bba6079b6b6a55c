CTIA loop gain in the reset phase
.include blocks.spice
.include detector.spice

* supplies and bias
.include supplies.spice

* reset phase: every switch closed
Vclose close_src 0 {vddd}
Rclose close_src close 1k

* channel blocks, with the OTA's inverting input taken out of the loop
Xbias vdd 0 iref vbpc vbn vbnc vclamp bias
Xota vdd 0 vref inn out iref vbpc vbn vbnc ota
Xtnet pd out rst_h rst_hb gain_h gain_hb 0 tnetwork

* undrawn OTA to T-network join, as estimated in the channel
Cjoin_in inn 0 1f
Cjoin_out out 0 1f
Cjoin_in_out inn out 0.005f

Xcds out sr_h sr_hb ss_h ss_hb hr hs 0 cds
Xfollow_r vdd 0 hr outr iref follower
Xfollow_s vdd 0 hs outs iref follower
Xshift_rst vdd vddd 0 close rst_h rst_hb level_shifter
Xshift_gain vdd vddd 0 close gain_h gain_hb level_shifter
Xshift_sr vclamp vddd 0 close sr_h sr_hb level_shifter
Xshift_ss vdd vddd 0 close ss_h ss_hb level_shifter
Cload_r outr 0 1p
Cload_s outs 0 1p
Vlight light 0 0
Xdet pd light 0 detector

* loop break, voltage and current injection
Vinj pd inn dc 0 ac 0
Iinj 0 inn dc 0 ac 0

* Kit MIM units with their series resistors raised, before any analysis
.include mim_series.spice

.control
save v(pd) v(inn) i(vinj) v(out)
op
print v(out) v(pd)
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
