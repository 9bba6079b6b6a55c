Design failures
===============

Each entry gives what failed on the way, its cause and the fix. Figures are from the schematic.
Those of a failed version come from scratch decks run while designing, which are not kept. Those
of the design as it stands come from ``signoff run signoff/readout.toml`` unless another source
is named.

OTA gain and phase margin
-------------------------

The first OTA gave 82.5 dB of open-loop gain and 64 degrees in the reset loop with a 4 kOhm
switch at tt. The fold nodes sat at 0.31 V, which left the 7.5 uA sinks at the edge of
saturation (0.77 uS each), and the 6u/4u mirror devices put the mirror pole near 11 MHz, close
to the 7 MHz unity-gain frequency. vbnc now comes from a 1u/35u diode, so the fold nodes sit
near 0.45 V, the cascodes are 2 um long, and the mirror devices are 16u/2u. The stability bench
gives 91 dB of loop gain at 1 Hz and 68.6 to 69.8 degrees at the four corners.

Input capacitance
-----------------

An input pair of 150u/0.8u gave 0.23 pF of gate, over the 0.2 pF of the input budget. It is now
125u/0.8u (100 um2, 0.20 pF in a scratch operating point).

Transconductance below the plan
-------------------------------

The plan took 170 uS from 6 uA in weak inversion. The hv PMOS reaches about 20 uS/uA, so the
pair gives 121 uS at tt (scratch operating point). The high-gain time constant CL/(beta gm)
then computes to about 6.5 us, still under a fifth of the 30 us settle.

Cascode current and power
-------------------------

With 1.5 uA in each cascode branch the reset-phase margin was 64.7 degrees at tt behind a
4 kOhm switch. The branches carry 2 uA now (67 degrees in the same test). The column then takes
71.7 uW at tt (frame bench) instead of the planned 62.7 uW.

Reset-sample dummy
------------------

With its gate driven to full vdd, the half-size dummy on hr left +32 to +73 mV on the held reset
sample in a CDS check run while designing, because the sr switch's own gate swings only to
vclamp. The sr level shifter runs from vclamp, so sr and sr_b both swing to the capped level.

Second channel in the noise deck
--------------------------------

The first signal deck held a second channel in the noise configuration beside the signal
channel. In the transient, ngspice's fallback found no DC state for that open integrator, which
railed, and the signal channel then read 298 mV instead of 193 mV. How the railed copy moved the
other channel was not traced. The deck now has one channel: ``alterparam noise_op`` switches it
from the noise operating point to the transient frame.

Co-simulation in a second analysis
----------------------------------

d_cosim reloads its Icarus program for each analysis in a session and then reports
"mismatched XSPICE/co-simulator input counts: 27/0", which voids the run. The signal deck, which
runs .op, .noise and .tran, therefore replays the sequencer's phase table from PWL sources
through the same vddd buffers (benches/phases.spice). Every other deck runs one transient under
the co-simulated sequencer.

Operating point with the sequencer
----------------------------------

With the d_cosim bridges in the circuit, the operating point search failed at every corner and
ngspice fell back to a transient operating point, which at ff_cold ended in NaN on the bridge
outputs and "timestep too small". Decks with the sequencer start from zero with ``uic`` and the
sequencer in reset, which closes every switch. At tt the high-gain result is 193.10 mV from
``uic`` against 193.12 mV from the fallback.

Co-simulated outputs at time zero
---------------------------------

The co-simulated outputs read 0 at the operating point and for about 2 ns after it, which opened
every switch at t = 0. The sequencer include holds the reset state for the first 20 ns through
XSPICE gates.
