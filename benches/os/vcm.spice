* Stage reference and its decoupling

* 2.2 V leaves the stage's output range and amplifier headroom at vdd 3.0 V (cells/cds_os.spice).
Vcm vcm_src 0 2.2
Rcm vcm_src vcm 1k
Ccm vcm 0 10p
