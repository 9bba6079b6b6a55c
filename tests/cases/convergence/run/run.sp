* run of two MIM units in series
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option seed=1 method=gear reltol=1e-4
.include cells.spice
Vin in 0 pulse(0 1 1n 1n)
Rin in mid 1k
Xpair mid 0 pair
.control
listing expand > mim_listing.txt
shell PYTHONPATH=$ROOT python3 -m readout.mim_series alter mim_listing.txt mim_altered.txt mim_alter.cmd
source mim_alter.cmd
.endc
.control
tran 10p 4n
meas tran mid_v find v(mid) at=1.5n
reset
* reset reloads the kit's 55 mOhm, so alter every unit again and read it back
source mim_alter.cmd
tran 10p 4n
meas tran t_v find v(xpair.t) at=1.5n
.endc
.end
