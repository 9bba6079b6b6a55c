Design failures
===============

Each entry gives what failed on the way, its cause and the fix. Figures of a failed version come
from scratch decks run while designing, which are not kept. The entries before the layout of the
T-network belong to the first cut, and their figures of the design come from the schematic, in
``signoff run signoff/readout.toml`` before the cores were drawn. The later entries name their
runs, which simulate the OTA and the T-network extracted unless they say otherwise.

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

Layout of the T-network
-----------------------

The entries below come from building ``layout/tnetwork.tcl`` and from ``signoff extract
signoff/tnetwork.toml tnetwork`` and ``signoff sim signoff/tnetwork.toml coupling --corner tt``
while it was drawn. Figures of versions that were replaced come from those runs and are not
kept.

First generator call. In a batch script the first ``magic::gencell_create`` after ``load``
returned no instance ("Box tool must be present"). Both layout scripts now set ``box values 0 0
0 0`` after ``load``.

Reset switch coupling. The first extraction gave 0.139 fF from in to out, over the 0.1 fF of the
in_out_coupling row. The generator's full-width drain and source metal alone coupled 0.121 fF,
and Metal3 strap pads facing each other across the switch added more. With ``diffcov 30 viasrc
30 viadrn 30`` the device alone gives 0.042 fF (a scratch extraction of the switch), and in and
out now meet only end to end on Metal2 straps: 0.0528 fF in all.

Area rules after the smaller contacts. One contact a side left Metal1 pads of 0.081 and
0.063 um2 (M1.d), unused north gate pads of 0.067 um2 (M2.d) and 0.3 um via pads under M2.d
and M3.d. The pads were grown, and the via stacks use 0.4 um pads. ``topc 0``, tried to drop
the north gate contact, changed the cell's FIXED_BBOX, so the abutted guard rings no longer
coincided (Cnt.b) and the poly end broke pSD.j and pSD.j1. It was reverted.

Unit counts. The TopMetal1 sheet adds 0.24 fF to each Cf unit, 0.25 fF to each C2 unit and
0.35 fF to each C1 unit. The first array (Cf 10, C2 9, C1 102) extracted to a Cfb of 1.87 fF
with 0.139 fF of in-to-out coupling, which would have fallen to about 1.78 fF once the coupling
was mended, 7% under the planned 1.915 fF. C2 now has 10 units, and Cfb is 1.965 fF extracted
at tt against 1.776 fF on the schematic. C1 is the rest of the 11 x 11 core (101 units, 219 fF
drawn, 257 fF on t with the sheet) instead of the specification's 150 fF, because Cf and C2
rows need C1 units on all four sides and a square core.

Layout of the OTA
-----------------

The entries below come from building ``layout/ota.tcl`` and from ``signoff run
signoff/ota.toml --only drc,lvs`` and ``signoff extract signoff/ota.toml ota`` while it was
drawn.

Gate bar against full strips. A probe of the tail (hv PMOS w 4 l 4 nf 4 m 3, ``conn_gates 1``)
failed the kit's deck with 30 M2.b errors, because with vias over the full strip the Metal2
strips end 0.105 um from the gate bar. Every device with joined gates now has ``viasrc 80
viadrn 80``.

Shared rings of unlike cells. The first full layout passed LVS but failed DRC with CntB.a1 (69),
CntB.b (62), CntB.b2 (162) and CntB.h1 (138) where the sinks abutted the NMOS cascode units and
the tail abutted the mirror and PMOS cascodes. Overlapping rings of cells of different sizes put
their contact rows out of step, and the contacts merged into bars. Rings of unlike cells are now
0.6 um apart and joined in Metal1. Identical cells still share rings, because their contacts
coincide. A ring join that overlapped one ring by only 0.04 um then failed M1.a and was moved to
where both rings run side by side.

Fold nodes larger than estimated. The first clean layout had 38.7 fF of wiring on fold1 and
34.6 fF on fold2, against the schematic's 5 fF estimates. Of that, 18.0 and 17.0 fF went to
tail, and 4.9 fF lay between fold1 and fold2, from the pair's full-length Metal2 strips and the
two fold trunks running 0.4 um apart for 27 um. The pair's vias now cover 55% of each strip
(fold to tail 14.2 and 13.1 fF) and the fold2 trunk runs 1.3 um from fold1 (2.6 fF between
them). The extracted phase margin is 68.1 degrees at worst (``signoff run signoff/ota.toml``).

Cost of the matching. Splitting the cascodes into A B B A units lowered the loop gain at 1 Hz
from 91.40 to 90.98 dB on the schematic, and the four pair dummies lowered the phase margin at tt
from 69.86 to 69.21 degrees (``signoff sim signoff/ota.toml stability --corner tt --schematic``,
one change at a time). Both are kept, because the gain still meets 90 dB and A0 beta stays above
40.

Noise operating point with the extracted OTA
--------------------------------------------

With both cores extracted, the signal bench at ff and 70 C failed its operating point check
(out 3.6 V, in 0.27 V), which voided reset_sample_hold in ``signoff run
signoff/readout.toml``. Every stepping method failed from the default start within 100
iterations, and ngspice's transient fallback railed the open integrator. The noise deck now
starts the search with pd, out and t at 0.9 V (``.nodeset``) and allows 1,000 iterations. Either
change alone still failed in a copy of that run's deck.

Planted reset-switch fault on the extracted core
------------------------------------------------

The fault long_reset_switch lengthened XMRST in cells/tnetwork.spice. Once readout.toml gave the
T-network its layout key, the extracted netlist was simulated instead and the fault was no
longer caught ("no item of spec:phase_margin went from pass to fail"). The same slip is now
planted in both the layout script and the schematic, so that LVS still matches.

Crossings
---------

The first crossing configuration included signoff/readout.limits.toml. Under ``--corner``,
``signoff sim`` judges every row at the named corner in place of the row's own, so the power
row, which the specification gives at tt alone, missed at ff_hot_high (78.74 uW against 75 uW)
and ``make crossings`` stopped there. benches/crossings.toml now stands alone.

check_tnetwork summed the unit capacitors by device name, which failed on the extracted
T-network ("no such device or model name c.xcouple.xcf_1.c1" and 94 more). It now measures the
capacitance at in by an AC run, and the coupling bench gives Cf, Cfb and the couplings.

The CDS check left the signal hold node of its hold-capacitance copy open on both sides, so its
operating point had no solution and fell back to a transient one at every corner. That node is
now held at 1 V.

Sequencer bench gain ratio
--------------------------

The sequencer bench first compared the model's low-gain to high-gain CDS ratio with the
specification's capacitors (1.915 fF over 20 fF, 0.0958). The model read 0.0813, 15.1% low,
against a 15% tolerance. The model carries the extracted capacitances (Cfb 1.995 fF, Cf
24.15 fF at tt, a ratio of 0.0826), so the sequencer was not at fault. The bench now compares the
ratio with the model's own Cfb/Cf within 10%, and reads 0.0813 against 0.0826 (``signoff sim
signoff/readout.toml sequencer --corner tt``, model).

Model bench operating points
----------------------------

The model bench's block decks failed their operating points, the bias block alone among them, and
the DC sweeps then returned no points. The decks now set ``.option rshunt=1e12``, which gives
every node a path to ground far above any impedance in the channel.

A pure T-network solved for C1 and C2 from the AC run of the T-network gave values far from the
drawn ones, because the bottom plates carry parasitics to vss. The model therefore takes the
measured Cfb (in-to-out transfer capacitance), Cf and the shunt capacitances directly, with the
OTA's in-to-out coupling and the join estimate of cells/channel.spice added to Cfb.

The model reads 1.96% above the transistors at tt and under 0.9% at the other corners. At tt the
transistor ramp's steady slope is about 1.2% under the model's. An AC run of the whole CTIA loop
at tt gave an effective Cfb of 2.06 to 2.08 fF, against the model's 2.027 fF with its loop-gain
loss, and the T-network's own Cfb does not move with the output level. Scratch runs of the
bench's transistor frame deck at tt with 0 and 5 pA (not kept) read -4.8 mV in the dark, against
-2.2 mV in the model, so 2.6 mV of the 3.9 mV error at 20 pA is the dark offset. The model takes
its sampling pedestals from switch runs with a 1 kOhm source, which is the likely cause, but it
was not changed. The rest is the slope, 1.2% high. The error stays inside the 5% of the model
row.

Noise budget with Cr off the load
---------------------------------

The second operating point of the noise budget testbench, with sr open, failed at tt. Every
stepping method failed, and the transient fallback railed out at 3.3 V, because the held node hr
had only the off switch's leakage to set its level. A noiseless 1 Tohm path from out to hr,
present only in that run, now holds it (corner under 2 Hz on Cr). The search also failed after
``reset`` unless ``option gmin=1e-15 itl1=1000`` was given again, so the deck repeats it. Each
change alone still failed, in a copy of the run's deck.

Transients that followed the integration method
-----------------------------------------------

The kit's cap_cmim writes every unit as a 55 mOhm resistor in series with its cmim_core
capacitor. On the T-network's floating t node that puts a time constant near 1e-16 s on each
unit, and the transient figures followed ngspice's integration method: the schematic dark frame
at tt and 27 C read 4.25 mV with gear, 0.38 mV with trap, 0.53 mV with backward Euler and
2.21 mV with very tight tolerances (58 times slower), and the 20 pA frame moved 0.8% between
tolerance steps. A later ``.subckt cap_cmim`` is ignored by ngspice, so the kit's device can't be
swapped in a deck. Every deck that holds MIM units now includes ``benches/mim_series.spice``,
which lists the expanded circuit, alters each unit's series resistor to 10 Ohm before the first
analysis and reads every one back (``readout/mim_series.py``). The capacitances stay as the kit
gives them, and a unit that the alter misses fails the run. ``make convergence`` compares the
methods and the resistor left out.

Three traps of ngspice were met on the way. ``show r`` cuts instance names to 21 characters
(``c.xch.xfollow_s.cwire_in`` listed as ``c.xch.xfollow_s.cwire``, twice), so the units are
taken from ``listing expand``, which writes every name in full. ``reset`` restores the
netlist's values and undoes every ``alter``: the signal testbench's transient, which follows an
``alterparam`` and a ``reset``, still ran with 55 mOhm (197.87 mV at tt against 199.56 mV with the
alter repeated, ``signoff sim signoff/readout.toml signal --corner tt``, extracted). A deck now
sources ``mim_alter.cmd`` again after every reset, and ``tests/test_decks.py`` checks that every
deck with MIM units does both. A ``;`` in a ``shell`` line ends the command, so each step is a
line of its own. ``signoff sim ... --at temp=27`` names its run folder ``tt_temp_27.0``, so the
convergence check takes each bench's only run folder rather than a name built from the text.

Dark output when cold
---------------------

The dark output was worst when cold: -8.76 mV at ss_cold moved to -20 C, -4.51 mV at tt moved to
-20 C and -2.43 mV at ff_cold (``signoff sim signoff/readout.toml dark --corner ss_cold --at
temp=-20``, extracted, and the same at the other corners). Probes of the held samples in the same
runs put almost all of it on hr: the reset sample's pedestal was +8.6 mV at ss and -20 C, +4.4 mV
at tt and -20 C and +0.9 mV at ff and 70 C, while the signal sample's stayed near +0.1 mV. The
4u reset-sample switch, driven to vclamp, gives more than half its channel charge to the CTIA
side at turn-off, and its half-size dummy, which takes all of its charge from hr, overcompensates
by an amount that grows with vclamp (2.57 V at ss and -20 C, 1.97 V at ff and 70 C).

A smaller dummy alone did not cure it. With the 4u switch, a 1.6u dummy gave -1.9 mV at ss
and -20 C but -8.0 mV at ff and -20 C, and a 1.8u dummy left 3.4 mV at ss and -20 C and -3.3 mV
at ff and 70 C, because the spread over the corners stays about 7 mV. That spread scales with
the switch, so the switch is now 2u (175 kOhm at 1.3 V at ss_cold, 0.21 mV of lag) with a 0.95u
dummy. The hr pedestal then lies between -0.96 and +0.77 mV at ss, tt and ff at -20 C and at
ss_hot and ff at 70 C, and the dark output between -0.82 and +1.93 mV (the same runs). 3u with
a 1.35u dummy left a 3.8 mV spread, and 2u with a 0.9u or 1.0u dummy kept the spread under
1.8 mV but sat 1 to 2 mV off centre. The replica in the bias block that sets vclamp was kept at
4u, so vclamp and the cap on hr did not move.

Series resistance of 1 kOhm in the convergence check
----------------------------------------------------

The first ``make convergence`` also ran every deck with the MIM series resistors at 1 kOhm, and
the dark frame at tt and 27 C moved by 0.15 to 0.19 mV against 10 Ohm, over the 0.05 mV that the
methods must agree within. A split put 1 kOhm on the four CDS and bias units alone (-0.134 mV)
and on the 167 T-network units alone (-0.005 mV). 1 kOhm with the 100 fF holds and the 0.8 pF
load gives 0.1 to 0.8 ns, near the 2 ns switch edges, so it changes how the switch charge splits
and is a change of the circuit rather than of the numerics. The check therefore judges gear and
trap at 10 Ohm and with the resistor left out, and prints the 1 kOhm runs as a record only.

Channel model
-------------

The model read a nearly fixed +3 to +4 mV high, which the 20 pA row hid: +7.07% at 5 pA in high
gain. Its pedestals were a straight line through two levels, its A0 was taken at one output
level, and the sr kick on the CTIA output (-5.6 mV at tt) was missing. The model bench now probes
the pedestals at 0.85, 0.95, 1.1, 1.3 and 1.6 V, each probe with its own bias, shifters and the
column's 1 pF follower loads, takes A0 from a swing sweep as a table over the output level, and
measures the kick on a whole dark channel. Four faults were met on the way:

- vvp crashed (exit -11) with no output, because Icarus 13 passed an element of a task's own
  dynamic-array output on to another task's output. The task now reads into a local variable.
- With 10 and 100 GOhm in the swing stage, about 10 pA of leakage into the OTA's inverting input
  lifted the output by about 1 V, and the A0 table lost its 0.8 V point. The stage is back at 1
  and 10 GOhm, which lowers A0 by about 4% and the output by under 0.1%.
- The pedestal probes read the sr pedestal 0.4 mV high (3.34 mV at 0.883 V against 2.92 mV on
  the dark channel), because the probes' followers lacked the 1 pF next-stage load. They carry
  it now.
- The model's frame testbench declared rst_n as 0, which gives no negative edge, so the
  sequencer's new reset synchroniser was never cleared and the model's frame started one clock
  before the transistors' (58.5 us against 59.5 us to the read). The model bench refused the
  comparison. The testbench now asserts rst_n as an edge at 1 ns, as the co-simulation does.

The model still reads +0.9 to +1.4% high at 20 pA, an error that grows with the integrated charge
(+1.24, +2.45 and +4.01 mV at n_int 10, 20 and 40 at tt), so it is a gain error and not an
offset. Its cause has not been found.

Sequencer reset and the routed netlist
--------------------------------------

Synthesis recoded the phase register one-hot and dropped the RTL's default branch, and rst_n
reached the flip-flops with no synchroniser. A scratch flow of that RTL gave 887 failures in the
gate-level simulation, and holding one of its six reset nets (phase[1..5], or the buffer before
them) over the first clock edge froze it with no frame read. The phase register now keeps its
encoding (``fsm_encoding = "none"``), and a two-flop synchroniser releases the reset on the
clock, so rst_n reaches the two synchroniser flops alone. Other faults met:

- The settings fault's patch applied only with a fuzz of 2 once the synchroniser moved its
  context, and was regenerated from a real diff.
- Icarus refuses to force a variable driven by a continuous assignment, so the RTL split test
  forces the synchroniser register instead of the core's reset net.
- The gate-level netlist parser first took a net across a missing comma. The garbled-netlist
  test caught it, and a net may no longer hold parentheses.
- Icarus ignores the specify blocks of the kit's cell models ("ifnone with an edge-sensitive path
  is not supported"), so the gate-level simulation has zero delay and the reset tree's skew is
  modelled by holding each reset net over an edge.

Quieter CTIA
------------

The read-noise stretch row missed at 5.29 mV at tt. The figures of this section come from scratch
runs of ``signoff sim signoff/readout.toml signal`` and ``stability`` at tt with every block as
its schematic, unless they say otherwise, and from a scratch deck that printed how far fold2 and
the pair's drains move against out over the 20 us integration. Three attempts led to the core
that is now in cells/.

- The load alone. Cl raised from 0.8 to 1.3 pF, with the settle at 45 cycles and five cycles of
  gain release, brought the read noise to 4.37 mV at tt with the OTA and the T-network extracted.
  The white parts fell as 1/CL, and the CDS weight passed less 1/f noise through the slower loop,
  but the sinks still gave 8.4 mV2 of the 19.1 mV2, two thirds of it 1/f. The load stays.
- Sinks with four times the area, drawn wider. The sinks at w 30 um and l 8 um read 5.21 mV,
  worse than before. Their width had doubled while the vbn diode stayed one 1 um unit, so each
  sink carried about 15 uA instead of 8. The sinks then kept their width of 15 um and took the
  length, l 16 um, with a vbn diode of the same length. That read 3.83 mV, but each sink carried
  9.0 uA and the fold nodes fell to 0.43 V against a vdsat of 0.36 V. The unit is now 1.15 um
  wide (7.8 uA a sink, and the vbpc branch's sink is the same unit), and the vbnc diode went from
  35 to 50 um long, which puts fold between 0.51 and 0.62 V over the corners.
- Longer NMOS cascodes for R27. With the cascodes 4 um long, out moved fold2 by 0.24% of its
  swing instead of 0.42%, but the reset-phase margin fell to 63.6 degrees at tt, and at 6 um to
  57.3 degrees (0.165%), because the cascodes' own gate capacitance sets the fold pole. A shorter
  mirror helps the margin only at the cost of its noise. The cascodes stay 2 um long, and the
  input pair is cascoded instead: two hv PMOS devices with their gate on vss hold the pair's
  drains, which now move 0.0004% of out, so the pair's gate-drain overlap no longer reaches inn
  through fold2. The pair's drain capacitance leaves the fold nodes too, and the margin is 69.0
  to 69.9 degrees at the four corners on the schematic.

Settle count of the larger load
-------------------------------

The first settle count for the 1.3 pF load was 45 cycles, one and a half times the 30 of the
0.8 pF load. The photocurrent ramps out through the whole settle, so at 20 pA the signal sample
reached 1.614 V at ff_cold and 1.610 V at ss_bcs_cold, above the 1.6 V top of the CTIA window
(frame testbench, every block as its schematic). The high-gain tau is 8.9 to 12.0 us
(``benches/settling.spice``), so 40 cycles still settle 3.3 to 4.5 tau. The settle is now 40,
which puts the signal sample at 1.552 V at most on the schematic and 1.459 V with the cores
extracted (``make crossings``), and the output stays proportional to n_int within 1.48% (row
nint_proportional).

Noise budget with the OTA's end dummies
---------------------------------------

``make noise-budget`` failed on the redrawn OTA, because its new end dummies have their gates on
vdd and vss and the budget sorts OTA devices by gate net, refusing any it can't place. vss was
already the gate of the pair cascodes, so a gate net alone no longer told a device's group. The
budget now sorts by gate net and device kind, and the dummies have a group of their own (under
0.002 mV).

Sequencer testbench on falling-edge outputs
-------------------------------------------

The sequencer testbench sampled every output on the falling clock edge, where the new
flip-flops of az, tr, cap and int change, so its samples were moved a quarter cycle after each
falling edge. The first run after that move failed every frame after an rst_n in mid-frame
(reset lasted 5 cycles, not 6). rst_n was released 250 ns after the last sample, which now fell
on a rising edge, where the synchroniser's first flip-flop could take it one cycle early. rst_n
is now released at the sample itself, 250 ns before the rising edge as before.

Overload reading of the offset-storing CDS
------------------------------------------

The first overload case of ``benches/check_cds_os.spice`` held its input at 2.6 V from the
operating point on, and read 623 mV at tt, under the 0.7 V that row overload needs of this
stage. The cap switch (4u/0.45u, gate at vclamp, 2.27 V at tt) is then in weak inversion for the
whole reset phase, and the plate of Cin crept up to 2.00 V instead of stopping near 1.6 V. In the
channel the CTIA output returns to vref in every reset, so the plate starts low and creeps only
from the moment the CTIA rails. The case now starts at 0.9 V and rails from 3 us, 17 us before
az opens, and reads 998 mV at tt and 850 mV at ss_cold (plate at 1.63 and 1.78 V). A CTIA that
stays railed through a whole reset phase would still read about 0.6 V.

Settling of the amplifier
-------------------------

A 0.2 V step at the stage's input settles to 0.1% in 1966 ns at tt and 2301 ns at ss_hot, most of
it in the linear tail (tau about 250 ns at tt, Cf2 behind a feedback factor of 0.48 and 1 pF of
column load on 13 uS). Two larger tails were tried in the same bench at tt. Three sink units
(1.5 uA) behind the 0.875 uA folding sources took 2783 ns, because a fully steered pair starves
its fold node and the loop waits for it to recover. Three units behind 1 uA sources (2.25 uA in
all) took 1782 ns, which is not worth 12% more current. The tail stays at 1 uA. In a frame the
output tracks the CTIA and moves only by its lag when the hold switch opens, so it reaches 0.1%
of a 0.2 V signal 215 ns into the read at tt (figure read_settle_ns).

Operating point of the amplifier bench
--------------------------------------

``benches/check_amp_os.spice`` lost its operating point at ff_cold, ss_cold and ss_hot: gmin
and source stepping failed, ngspice fell back to a transient operating point with NaN on the
amplifier's mirror node, and the AC figures came out as 3e-14 or from a railed output. The same
amplifier converged in a smaller deck, and no node of it has a second DC state. The deck now sets
``option rshunt=1e13``, so every node has 10 TOhm to ground, and the tr state's DC path on x
went from 1 TOhm to 10 GOhm to stay far below that shunt. All four corners then converge without
stepping.

First frame of the offset-storing build at ss_hot
-------------------------------------------------

The model row at 5 pA read +6.78% at ss_hot (model 47.48 mV, transistors 44.47 mV) in the first
run of the offset-storing decks, which started their first frame on the 2.5 us edge as the passive
decks do. Every deck starts from 0 V with uic, and the stage's 2 uA amplifier took until about
10 us to bring x and out up to vcm at ss_hot. Its charge through Cin moved pd while the CTIA was
in its gain release, and the CTIA output fell from 0.90 to 0.71 V by 30 us, below the OTA's
window, where the frame then ramped slowly. The passive channel's CTIA held 0.89 V over the
same phases. The offset-storing decks and their model comparison now release rst_n at 20.2 us,
so the first frame starts on the 22.5 us edge. The frame bench prints the stage's start-up (out
within 10 mV of vcm), 6.9 to 7.5 us from 0 V, and the 5 pA row then reads +0.43% at ss_hot.

Mismatch samples at ff_cold failing the first time point
--------------------------------------------------------

Sample 5 at 70 C and sample 10 at -20 C of the offset-storing gain bench at ff_cold stopped at
ngspice's first time point ("timestep too small; initial timepoint"), with vdd stepping to 3.6 V
at time zero. The offset-storing column now decouples vdd with 10 nF behind its 10 Ohm source,
so vdd rises in about 0.1 us, and both samples run. A 100 ns ramp on the source did the same.

Noise operating point of the offset-storing build
-------------------------------------------------

With the passive signal bench's .nodeset (pd, out and t at 0.9 V), every stepping method failed
at ss_cold and the transient fallback railed the CTIA at 3.0 V. More nodesets on the stage's
nodes, more iterations, other gmin values and a 100 TOhm shunt on every node each converged at
some corners and failed at others, and a nodeset also made the frame's own operating point fail
there. Without any nodeset, dynamic gmin stepping converges at every corner and at 70 C. At
ss_hot the noiseless 1 TOhm path from out to x then carries the leakage of x, and out sits 45 mV
below x, so the operating-point check holds out within 100 mV of vcm instead of 1 mV of x.

Model parameters on the split block decks
-----------------------------------------

The model bench's block decks were split into the CTIA's (blocks.spice, switches.spice) and each
output stage's (cds.spice, cds_os.spice). On the same passive channel at tt the parameters then
moved within the simulator's tolerance: ota_in_out_ff from -0.019 to -0.014 fF (Cfb +0.25%) and
the gain release step on t from 0.593 to 0.606 mV (the gain pedestal from -7.30 to -7.45 mV). The
model row moved from +1.01% to +0.74%, with the transistor frame unchanged at 207.48 mV. Nothing
was changed for it. The figures of doc/datasheet.rst come from the split decks.

Amplifier written twice into the cells file
-------------------------------------------

With both cds_os and amp_os in a configuration's library, signoff writes the cds_os netlist
together with the amp_os that it instances, and amp_os again as a cell of its own, so ngspice
warns that amp_os is redefined and keeps the first copy. Both copies are the same schematic, so
no figure moves. Once amp_os is drawn and extracted, the copy inside cds_os could hide the
extracted one, so the run that draws it must check which copy ngspice keeps.

Ideal source inside the offset-storing channel
----------------------------------------------

channel_os tied its stage amplifier's non-inverting input to vcm through a 0 V source, which the
offset testbench altered to 24 mV in a second column. At 0 V it moved no figure, but the shipped
netlist held an element that the requirements rule out and that no layout could match in LVS.
signoff judges ideal elements only in drawn cells, so no check saw it. The input is now wired to
vcm inside channel_os, and the offset testbench instances its own copy of the channel
(benches/os/channel_os_offset.spice) with a 24 mV source in series with that input.
tests/test_cell_sources.py fails on any source, controlled source, behavioural or XSPICE element
in cells/, and tests/test_decks.py keeps the copy equal to the cell but for its source. The
offset bench at tt reads 0.0755 mV, against 0.0754 mV with the old tie (``signoff sim
signoff/readout_os.toml offset --corner tt``, OTA and T-network extracted).
