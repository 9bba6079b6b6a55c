* Phase table replay for decks that run more than one analysis

* ngspice's d_cosim allows one analysis a session, so a deck that also runs .op and .noise replays
* one frame of the sequencer's phase table from PWL sources: every edge 1 ns after a clock edge,
* 2 ns long, then through the same vddd buffers as the co-simulated sequencer. az opens with sr,
* and tr, int and cap move half a clock later. With hold=1 the drives stay in high-gain
* integration with both samples tracking and the offset-storing stage in its integrate state, for
* an operating point. With sr_closed=1 the reset-sample switch stays closed through the frame, so
* Cr loads the CTIA to the end.
.subckt phase_drive vddd vss rst gain sr ss valid az tr cap int
+ params: t_frame=2.5u n_release=5 n_settle=40 n_int=20 gain_low=0 hold=0 sr_closed=0

.param t_rst={t_frame+4u+1n}
.param t_gain={t_frame+(4+n_release)*1u+1n}
.param t_sr={t_frame+(4+n_release+n_settle)*1u+1n}
.param t_ss={t_frame+(4+n_release+n_settle+n_int)*1u+1n}
.param t_late={t_sr+0.5u}
.param lv={vddd*gain_low}
.param closed={vddd*(1-hold)}
.param tracking={vddd*hold}
.param sr_tracking={vddd*max(hold, sr_closed)}

* switch drives, all closed before the frame
vrst rst_a vss pwl(0 {closed} {t_rst} {closed} {t_rst+2n} 0)
vgain gain_a vss pwl(0 {closed} {t_gain} {closed} {t_gain+2n} {lv})
vsr sr_a vss pwl(0 {vddd} {t_sr} {vddd} {t_sr+2n} {sr_tracking})
vss_drive ss_a vss pwl(0 {vddd} {t_ss} {vddd} {t_ss+2n} {tracking})
vvalid valid_a vss pwl(0 0 {t_ss} 0 {t_ss+2n} {closed})
vaz az_a vss pwl(0 {closed} {t_sr} {closed} {t_sr+2n} 0)
vtr tr_a vss pwl(0 {tracking} {t_late} {tracking} {t_late+2n} {vddd})
vcap cap_a vss pwl(0 {closed} {t_late} {closed} {t_late+2n} 0)
vint int_a vss pwl(0 {tracking} {t_late} {tracking} {t_late+2n} {vddd})

* vddd gates, as after the sequencer
xbuf_rst rst rst_a vddd vss sg13g2_buf_1
xbuf_gain gain gain_a vddd vss sg13g2_buf_1
xbuf_sr sr sr_a vddd vss sg13g2_buf_1
xbuf_ss ss ss_a vddd vss sg13g2_buf_1
xbuf_valid valid valid_a vddd vss sg13g2_buf_1
xbuf_az az az_a vddd vss sg13g2_buf_1
xbuf_tr tr tr_a vddd vss sg13g2_buf_1
xbuf_cap cap cap_a vddd vss sg13g2_buf_1
xbuf_int int int_a vddd vss sg13g2_buf_1
.ends phase_drive
