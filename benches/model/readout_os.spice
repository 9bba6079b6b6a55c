* Offset-storing channel for the model comparison, read as v(vcm) - v(out)
.include ../../cells/channel_os.spice
.include ../os/vcm.spice
Xch vdd vddd 0 iref vref vcm pd rst gain ss az tr cap int out channel_os
Cload out 0 1p
