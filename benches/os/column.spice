* Offset-storing channel under its sequencer, loaded by the column's next stage

* The deck drives the nodes light (pA) and gain_low (0 or vddd), and reads v(vcm) - v(out).
.include ../blocks.spice
.include ../../cells/channel_os.spice
.include ../sequencer.spice
.include ../detector.spice

* Decks start with uic and power the channel up in the transient, as the passive column does.
* vdd is decoupled, so it rises in about 0.1 us, because on a step some mismatch samples at
* ff_cold failed ngspice's first time point.
Cdd vdd 0 10n

* The stage's amplifier brings x and out up from 0 V to vcm in up to about 11 us (ss_hot), and a
* first frame that starts while they move leaves their charge on Cf. rst_n is therefore released
* at 20.2 us, and the first frame starts on the 22.5 us clock edge, 20 us later than in the
* passive decks. sr has no switch in this variant and is left on its buffer.
Vrstn rstn_src 0 pwl(0 0 20.2u 0 20.21u {vddd})
Rrstn rstn_src rst_n 1k
Rgl gl_src gain_low 1k
Xseq vseq 0 rst_n gain_low rst gain sr ss valid az tr cap int sequencer_bench

Xdet pd light 0 detector
Xch vdd vddd 0 iref vref vcm pd rst gain ss az tr cap int out channel_os
Cload out 0 1p
