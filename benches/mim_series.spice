* MIM unit series resistors at 10 Ohm

* Alter the kit's 55 mOhm in every cap_cmim unit before the first analysis, then read each one
* back. The run fails when a unit is missed, because the script that follows is then not written.
* reset restores the netlist's values, so a deck sources mim_alter.cmd again after every reset.
.control
listing expand > mim_listing.txt
shell PYTHONPATH=$ROOT python3 -m readout.mim_series alter mim_listing.txt mim_altered.txt mim_alter.cmd
source mim_alter.cmd
.endc
