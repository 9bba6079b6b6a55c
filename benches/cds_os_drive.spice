* Offset-storing CDS with its own bias and switch drives

* The cap shifter runs from the bias cell's vclamp, as in the channel. vdd_cds feeds the stage
* alone, so that a bench can read its supply current.
.subckt cds_os_drive vdd vdd_cds vddd vss in vcm vcm_amp out az tr cap int ss

* bias from its own 1 uA
Xbias vdd vss vbp vbpc vbn vbnc vclamp bias
Iref vbp vss 1u

* switch drives
Xshift_az vdd vddd vss az az_h az_hb level_shifter
Xshift_tr vdd vddd vss tr tr_h tr_hb level_shifter
Xshift_cap vclamp vddd vss cap cap_h cap_hb level_shifter
Xshift_int vdd vddd vss int int_h int_hb level_shifter
Xshift_hold vdd vddd vss ss hold_h hold_hb level_shifter

* stage and column load
Xcds vdd_cds vss in az_h az_hb tr_h tr_hb cap_h cap_hb int_h int_hb hold_h hold_hb vcm vcm_amp out vbp vbn cds_os
Cload out vss 1p

.ends cds_os_drive
