Channel high-gain frame for the model comparison
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/detector.spice
.include $RUN/sequencer.spice
.include $CHANNEL
.option method=gear reltol=1e-4

* Channel under its sequencer, as in column.spice, and its readout from the include above
Vrstn rstn_src 0 pwl(0 0 $RELEASE_START 0 $RELEASE_STOP {vddd})
Rrstn rstn_src rst_n 1k
Rgl gl_src gain_low 1k
Xseq vseq 0 rst_n gain_low rst gain sr ss valid az tr cap int sequencer_bench n_int=$N_INT
Xdet pd light 0 detector

* One high-gain frame
Vlight light 0 $LIGHT_PA
Vgl gl_src 0 0

* Kit MIM units with their series resistors raised, before any analysis
.include $RUN/mim_series.spice

.control
set num_threads=1
save $PROBES v(valid)
tran 20n $STOP_US 0 50n uic
let cds = $READOUT
meas tran t_read when v(valid)=0.5 rise=1
let t_cds = t_read + 2u
meas tran cds_v find cds at=$&t_cds
let transistor_mv = 1000*cds_v
let t_read_us = 1e6*t_read
print transistor_mv t_read_us
.endc
.end
