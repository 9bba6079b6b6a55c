* Channel under its sequencer, loaded by the column's next stage

* The deck drives the nodes light (pA) and gain_low (0 or vddd).
.include blocks.spice
.include ../cells/channel.spice
.include sequencer.spice
.include detector.spice

* Decks start with uic: every node at zero and the sequencer in reset, which closes every switch.
* The transient then powers the channel up, because the d_cosim bridges stall ngspice's operating
* point search. The channel settles well inside the 2.5 us before the first frame.

* release from reset at 0.2 us, so that after the two synchroniser cycles and the idle cycle
* the first frame starts on the 2.5 us clock edge
Vrstn rstn_src 0 pwl(0 0 0.2u 0 0.21u {vddd})
Rrstn rstn_src rst_n 1k
Rgl gl_src gain_low 1k
Xseq vseq 0 rst_n gain_low rst gain sr ss valid az tr cap int sequencer_bench

Xdet pd light 0 detector
Xch vdd vddd 0 iref vref pd rst gain sr ss outr outs channel
Cload_r outr 0 1p
Cload_s outs 0 1p
