Offset-storing channel output against integration count
.include ../blocks.spice
.include ../../cells/channel_os.spice
.include ../phases.spice
.include ../detector.spice
.include supplies.spice

.param n_int=10

* one high-gain frame at 20 pA
Vlight light 0 20
Xdet pd light 0 detector
Xphase vseq 0 rst gain sr ss valid az tr cap int phase_drive n_int={n_int}
Xch vdd vddd 0 iref vref vcm pd rst gain ss az tr cap int out channel_os
Cload out 0 1p

* Kit MIM units with their series resistors raised, before any analysis
.include ../mim_series.spice

.control
save v(out) v(vcm) v(valid)

* n_int 10
tran 20n 66u 0 50n
let cds = v(vcm) - v(out)
meas tran t_read when v(valid)=0.5 rise=1
let t_cds = t_read + 2u
meas tran cds_v find cds at=$&t_cds
let cds_10_mv = 1000*cds_v
print cds_10_mv

* n_int 20, the reference
alterparam n_int=20
reset
source mim_alter.cmd
tran 20n 74u 0 50n
let cds = v(vcm) - v(out)
meas tran t_read when v(valid)=0.5 rise=1
let t_cds = t_read + 2u
meas tran cds_v find cds at=$&t_cds
let cds_20_mv = 1000*cds_v
print cds_20_mv

* n_int 40
alterparam n_int=40
reset
source mim_alter.cmd
tran 20n 96u 0 50n
let cds = v(vcm) - v(out)
meas tran t_read when v(valid)=0.5 rise=1
let t_cds = t_read + 2u
meas tran cds_v find cds at=$&t_cds
let cds_40_mv = 1000*cds_v
print cds_40_mv

* output per cycle against that of n_int 20, signed, then the larger magnitude
let per_cycle_20 = tran2.cds_20_mv/20
let deviation_10_pct = 100*(tran1.cds_10_mv/10/per_cycle_20 - 1)
let deviation_40_pct = 100*(cds_40_mv/40/per_cycle_20 - 1)
print deviation_10_pct deviation_40_pct
let magnitude_10 = abs(deviation_10_pct)
let magnitude_40 = abs(deviation_40_pct)
let deviation_pct = (magnitude_10 + magnitude_40 + abs(magnitude_10 - magnitude_40))/2
print deviation_pct
.endc
.end
