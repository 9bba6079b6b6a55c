* Channel blocks as schematics

* A configuration that lists a block replaces its copy here with its own netlist.
.include ../cells/ota.spice
.include ../cells/tnetwork.spice
.include ../cells/cds.spice
.include ../cells/follower.spice
.include ../cells/bias.spice
.include ../cells/level_shifter.spice
.include ../cells/amp_os.spice
.include ../cells/cds_os.spice
