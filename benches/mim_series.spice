* MIM unit series resistors at 10 Ohm

* Alter the kit's 55 mOhm in every cap_cmim unit before the first analysis, then read each one
* back. Either step fails the run when a unit is missed, because its script is then not written.
.control
listing expand > mim_listing.txt
shell PYTHONPATH=$ROOT python3 -m readout.mim_series alter mim_listing.txt mim_altered.txt mim_alter.cmd
source mim_alter.cmd
shell PYTHONPATH=$ROOT python3 -m readout.mim_series check mim_listing.txt mim_altered.txt mim_checked.cmd
source mim_checked.cmd
.endc
