* Two-capacitor CDS channel for the model comparison, read as v(outs) - v(outr)
.include ../../cells/channel.spice
Xch vdd vddd 0 iref vref pd rst gain sr ss outr outs channel
Cload_r outr 0 1p
Cload_s outs 0 1p
