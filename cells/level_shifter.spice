* Level shifter, vddd logic to vdd

.subckt level_shifter vdd vddd vss a y y_b

* Invert the input on vddd
xinvp a_b a vddd vddd sg13_lv_pmos w=0.6u l=0.13u $ lv device, allowed because this inverter sees vddd only
xinvn a_b a vss vss sg13_lv_nmos w=0.3u l=0.13u $ lv device, vddd only

* Pull-downs
xpdb y_b a vss vss sg13_hv_nmos w=1.5u l=0.45u $ 3.5x the pull-up at ss_cold, 2.5x at vdd 3.6 V (ss and sf, -20 C)
xpd y a_b vss vss sg13_hv_nmos w=1.5u l=0.45u $ as xpdb

* Cross-coupled pull-ups
xpub y_b y vdd vdd sg13_hv_pmos w=0.3u l=2u $ long and narrow, so the pull-downs win
xpu y y_b vdd vdd sg13_hv_pmos w=0.3u l=2u $ as xpub

.ends level_shifter
