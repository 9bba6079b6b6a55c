* Offset-storing channel with an amplifier offset

* Testbench copy of cells/channel_os.spice with a 24 mV source in series with the stage
* amplifier's non-inverting input. tests/test_decks.py keeps it equal to the cell otherwise.
.subckt channel_os_offset vdd vddd vss iref vref vcm pd rst gain ss az tr cap int out

* bias
Xbias vdd vss iref vbpc vbn vbnc vclamp bias

* CTIA
Xota vdd vss vref pd ctia iref vbpc vbn vbnc ota
Xtnet pd ctia rst_h rst_hb gain_h gain_hb vss tnetwork

* OTA to T-network join, not drawn, as in the passive channel
Cjoin_in pd vss 1f
Cjoin_out ctia vss 1f
Cjoin_in_out pd ctia 0.005f

* offset-storing CDS, its amplifier's non-inverting input 24 mV above vcm
Xcds vdd vss ctia az_h az_hb tr_h tr_hb cap_h cap_hb int_h int_hb hold_h hold_hb vcm vcm_amp out iref vbn cds_os
Voffset vcm_amp vcm dc 24m

* switch drives
* The cap shifter runs from vclamp, so the stored reset level is capped as hr is in the passive CDS.
Xshift_rst vdd vddd vss rst rst_h rst_hb level_shifter
Xshift_gain vdd vddd vss gain gain_h gain_hb level_shifter
Xshift_az vdd vddd vss az az_h az_hb level_shifter
Xshift_tr vdd vddd vss tr tr_h tr_hb level_shifter
Xshift_cap vclamp vddd vss cap cap_h cap_hb level_shifter
Xshift_int vdd vddd vss int int_h int_hb level_shifter
Xshift_hold vdd vddd vss ss hold_h hold_hb level_shifter
.ends channel_os_offset
