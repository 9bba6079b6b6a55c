* Column readout channel
.subckt channel vdd vddd vss iref vref pd rst gain sr ss outr outs

* bias
Xbias vdd vss iref vbpc vbn vbnc vclamp bias

* CTIA
Xota vdd vss vref pd out iref vbpc vbn vbnc ota
Xtnet pd out rst_h rst_hb gain_h gain_hb vss tnetwork

* OTA to T-network join, not drawn
* The T-network sits on the OTA, with in and out joined by two short wires at opposite ends of
* the abutment, so the two wires see the substrate and hardly each other.
Cjoin_in pd vss 1f
Cjoin_out out vss 1f
Cjoin_in_out pd out 0.005f

* CDS and followers
Xcds out sr_h sr_hb ss_h ss_hb hr hs vss cds
Xfollow_r vdd vss hr outr iref follower
Xfollow_s vdd vss hs outs iref follower

* switch drives
* The sr shifter runs from vclamp, so the reset-sample switch stops conducting above about 1.6 V.
Xshift_rst vdd vddd vss rst rst_h rst_hb level_shifter
Xshift_gain vdd vddd vss gain gain_h gain_hb level_shifter
Xshift_sr vclamp vddd vss sr sr_h sr_hb level_shifter
Xshift_ss vdd vddd vss ss ss_h ss_hb level_shifter
.ends channel
