Design review
=============

The plan of the channel was reviewed against the specification before design work, by working
concrete cases through it by hand, and again after the first cut, before the cores were drawn
(R11 to R18), and once more after sign-off, by running the channel as a designer would (R21 to
R32). The plan beyond the specification was reviewed before its first stage, and the quieter CTIA covers R25, R27, R28 and R36 of that review, and the offset-storing output stage R33, R34, R35 and R37. R10, R19, R20 and R38 are the project's own, added with the parts that they guard. The table keeps each failing case, its fix and what covers it now. Figures come
from ``signoff run signoff/readout.toml`` with the OTA and the T-network extracted, unless another
run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The .noise run of the integrating channel has no DC operating point: with rst and gain
       open, 20 pA pulls pd below ground and .noise linearises a dead loop.
     - high
     - The signal deck holds the same channel in high-gain integration with both samples
       tracking and no photocurrent, adds noiseless 1 Tohm paths from out to in and to t (corner
       with Cfb under 100 Hz), lowers gmin to 1e-15, and then runs the transient after
       ``alterparam``. The post script refuses an operating point with out outside 0.85 to
       1.6 V or in more than 1 mV from vref.
     - signal bench at every corner (out 0.902 V, in 0.03 mV from vref at tt). With the
       extracted OTA the search needs a start at 0.9 V on pd, out and t (doc/failures.rst).
       ``tests/test_signal.py`` and ``tests/test_operating_point.py``, where an operating point
       outside the window fails
   * - R2
     - Shot noise in a transient varies one 20 pA frame by 2%, which alone breaks the gain
       sigma, and the SNR would count it twice.
     - high
     - Transients are noiseless. The detector's shot noise enters only the estimate, as
       2q(Iph+Idark) through the simulated transimpedance from pd to outs with the CDS weight.
     - gain_sigma row (0.29%); ``tests/test_cds_noise.py``, white current noise through an ideal
       integrator gives q I Ts / Cfb^2 within 1%
   * - R3
     - An overloaded high-gain frame reads as dark, because both samples clip and outs - outr
       falls toward zero.
     - high
     - hr is limited in series, not by a shunt clamp: the sr level shifter runs from vclamp,
       one replica sr threshold above two diodes, so the sr switch stops conducting above about
       1.5 to 1.8 V (hr_overload_v of the frame bench: 1.53 V at ff_hot_low to 1.82 V at
       ss_bcs_cold in ``make crossings``).
     - overload row, at least 250 mV (327.3 mV worst, ss_cold), with the 20 pA frame that
       follows it in the function rows; 322.8 mV at ss_bcs_cold in ``make crossings``
   * - R4
     - One cycle of gain release is too short: the pedestal then grows to 2 to 3.4 q/Cf and
       pushes the signal sample past the top of the window.
     - medium
     - Five cycles of gain release and 40 of settle in the sequencer with the 1.3 pF load, and a
       half-size dummy on the reset switch. The release is at least 4.48 low-gain tau at every
       locked and crossing corner (ss_hot, 1.115 us, ``benches/settling.spice``). A settle of 45
       put the signal sample above 1.6 V at ff_cold and ss_bcs_cold.
     - frame bench prints the CTIA output and hr at the signal sample (1.552 V at ff_cold and
       1.549 V at ss_bcs_cold on the schematic, ``signoff sim ... frame --schematic``);
       nint_proportional row
   * - R5
     - The reset-phase phase margin sits at the 60 degree row with an 8 kOhm reset switch.
     - medium
     - Reset switch of 2.0 kOhm at ss_cold (1u/0.45u); OTA fold and mirror poles raised.
     - phase_margin row at every corner (68.6 degrees worst, ff_cold), and 68.1 degrees in
       ``signoff run signoff/ota.toml``; planted fault long_reset_switch, the switch drawn
       4.5 um long in the layout and the schematic (40.0 degrees at ss_hot, caught)
   * - R6
     - The level shifter's worst case lies between the locked corners, at vdd 3.6 V with vddd
       1.08 V, where it can stick.
     - medium
     - Pull-downs sized at about 2.5 times the cross-coupled pull-ups at sf, -20 C, vdd 3.6 V,
       vddd 1.08 V (the ratio comes from a scratch deck while designing, not kept).
     - crossings ss_cold_shifter and sf_cold_shifter of ``make crossings`` (vdd 3.6 V, vddd
       1.08 V, -20 C): every shifter flips, worst delay 2.62 ns
   * - R7
     - The dark budget left out the follower pair, whose offset can reach 27 mV at 3 sigma.
     - medium
     - Follower 10 um2 and source 16 um2 of gate.
     - dark_mismatch row, 20 samples at 70 C (7.1 mV worst)
   * - R8
     - The CPU budget did not close at 2 minutes a frame.
     - medium
     - One 64 us high-gain frame takes about 10 s on one core at tt with both cores extracted
       (``signoff sim signoff/readout.toml dark --corner tt -j 1``). gain_sigma and
       dark_mismatch share one set of 20 samples.
     - ``.ci/run`` on a clean clone, which runs ``signoff run`` on readout.toml (with the model
       bench, the sequencer bench, the flow and three faults), ota.toml and tnetwork.toml with
       ``-j 8`` on 8 cores, took 2 min 44 s in all; ``make crossings`` (91 runs) took 9 min on
       one core
   * - R9
     - Both samples hold photocharge, so mismatch between the two sample paths enters the gain
       about three times.
     - low
     - Budget corrected to about 0.8% against 2%.
     - gain_sigma row on the extracted T-network (0.29%; 0.34% on the schematic in
       ``signoff sim signoff/readout.toml gain --schematic``)
   * - R10
     - A shunt clamp on hr that sinks the overload current at 1.5 V still draws nA at 1.3 V,
       where the normal 20 pA reset sample sits, and droops it by tens of mV over the hold, so
       a channel with too little real signal can pass.
     - high
     - No shunt clamp: hr is limited in series by capping the sr gate drive (R3), so nothing
       loads hr while it holds.
     - reset_sample_hold row, hr change over the 20 us hold at 20 pA, ff and 70 C, at most 1 mV
       (0.003 mV)
   * - R11
     - Two neighbouring MIM units with bottom plates on in and out couple 0.48 fF, a quarter of
       Cfb, and in and out wiring side by side couples as much.
     - high
     - Cf and C2 units in separate rows with C1 rows between, in leaving west and out east on
       Metal4 spines, and in and out meeting only end to end across the reset switch. The
       extracted OTA keeps inn about 14 um from out.
     - row in_out_coupling of ``signoff run signoff/tnetwork.toml`` (0.0528 fF against 0.1 fF,
       0.046 fF of it the reset switch); planted layout fault c2_beside_cf, a C2 unit moved under
       a Cf unit (0.535 fF, caught); the extracted OTA netlist has no inn-to-out element
   * - R12
     - The planned layout fails DRC and LVS: 1.14 um units break MIM.f, small units get no
       TopVia1 with the default cap_surround, a vss dummy at core pitch breaks TM1.b, and a
       1.14 um schematic differs from 1.15 um units by 1.76%.
     - high
     - 1.15 um units in schematic and layout, ``cap_surround 0``, and a ring of vss dummies
       3.28 um from the core.
     - DRC and LVS of ``signoff run signoff/tnetwork.toml`` (both pass)
   * - R13
     - ``make check`` fails on a fresh machine, because pytest and numpy came only from
       .ci/run.
     - medium
     - The Makefile makes build/venv from requirements.txt and puts it first on PATH for the
       tests and the post scripts.
     - ``make check`` from .ci/run on a clean clone with an empty HOME
   * - R14
     - When sr opens, Cr leaves the CTIA load and the ramp's lag shrinks, which adds a few mV
       that grow with integration time, so the output is not quite proportional to n_int.
     - low
     - The term is kept and measured, for the model to carry. ``signoff sim benches/design.toml
       sr_step --corner tt,ss_cold,ss_hot,ff_cold`` with both cores extracted gives 6.3, 5.4,
       6.6 and 6.0 mV (3.2, 2.9, 3.5 and 2.7% of the CDS output) after 20 us, and 1.9 mV at tt
       5 us after sr opens.
     - sr_step bench; the model row at every corner, which carries the term (error 0.15 to
       1.96%, ``make model-bench``); the model's n_int record (``make model-records``, tt), where
       the output per cycle is 2.5% above that of 20 cycles at 10 cycles and 1.7% below it at 40
       cycles (doc/datasheet.rst), against 3.6% and 2.0% in scratch transistor frames at tt
       (not kept)
   * - R15
     - signoff refuses a dark output under 1 mV as a figure without its unit prefix.
     - low
     - The dark and gain benches declare cds_mv and dark_mv as printed.
     - dark row (0.60 mV at its least) and dark_mismatch row (0.17 mV at its least)
   * - R16
     - The TopMetal1 sheet couples t to every bottom plate by 0.2 to 0.5 fF a unit, which moves
       Cfb by 8% or more.
     - medium
     - A first array was extracted before the counts were fixed, C2 went from 9 to 10 units,
       and every Cf and C2 unit has active neighbours on all four sides.
     - coupling bench of ``signoff run signoff/tnetwork.toml``: t to in 24.09 fF, t to out
       24.21 fF, t to vss 256.8 fF, Cfb 1.965 fF at tt (1.776 fF on the schematic); README
       gives schematic and extracted figures side by side
   * - R17
     - Once the blocks lose their wire estimates, the join between the OTA and the T-network is
       neither estimated nor extracted, and the reset switch couples in to out by itself.
     - medium
     - Pins face each other at opposite ends of the abutment (in west, out east), the join is
       estimated in cells/channel.spice and benches/stability.spice (1 fF on each wire,
       0.005 fF between them), and the reset switch has its own line in the coupling figure.
     - every row of ``signoff run signoff/readout.toml`` carries the join estimate; the reset
       switch alone couples 0.046 fF (a scratch extraction of the switch, not kept)
   * - R18
     - If extraction merges parallel MIM units into one device with m, they share one mismatch
       draw and a mismatch run overstates the MIM part of the gain sigma about three times.
     - low
     - No fix needed here: the extracted T-network keeps every unit as its own instance, and a
       scratch run of the coupling bench with the mismatch libraries at three seeds moved Cfb
       by about 0.5% (not kept).
     - gain_sigma row on the extracted T-network (0.29%) beside the schematic (0.34%)
   * - R19
     - A slip in a block that the model's parameters come from, such as a CDS sample capacitor
       drawn with a wrong side, must move the model's figure as well as the transistors', or the
       model would hide it.
     - medium
     - The model bench takes every parameter from block simulations of the netlist at the
       corner that it runs, and fixes none of them in the model.
     - planted fault sample_cap_decimal, Cs drawn 81.1 um square in place of 8.11 um (about
       10 pF): the cds_high_gain row reads 60.9 mV at ss_hot and 96.3 mV at best against 120 mV
       (caught at every corner); on a patched
       copy the model bench at tt reads 84.7 mV from the model and 73.8 mV from the transistors
       (error 14.8%), against 201.9 and 198.0 mV without the fault
   * - R20
     - A sequencer that latches gain_low, n_int or n_settle at more than the frame's first
       edge lets a change during reset act on the frame under way.
     - medium
     - The settings are latched only on the edge that enters the reset phase.
     - sequencer bench (no failure, ``signoff sim signoff/readout.toml sequencer --corner
       tt``) with a settings change in the first reset cycle; planted fault
       settings_latched_in_reset, the frame start taken at every edge whose next phase is reset
       (7 failures, caught)
   * - R21
     - The routed sequencer froze in reset: synthesis recoded the phase register one-hot and
       dropped the default branch, and rst_n reached the flip-flops with no synchroniser, so a
       release inside the reset tree's skew (0.62 ns at slow) left every switch closed.
     - high
     - The phase register keeps its encoding (fsm_encoding none), and a two-flop synchroniser,
       asserted asynchronously, releases the reset on the clock. rst_n now reaches only the two
       synchroniser flops. The datasheet gives rst_n's timing.
     - flow_gatesim row: the flow bench simulates its routed netlist with a clean release and with
       each rst_n net held over the first edge (0 failures); planted fault
       reset_without_synchroniser (417 failures, caught)
   * - R22
     - Transient figures followed the integration method, because the kit's cap_cmim puts 55 mOhm
       in series with every unit (the schematic dark frame at tt read 4.25 mV with gear and
       0.38 mV with trap).
     - high
     - Every deck with MIM units alters each unit's series resistor to 10 Ohm before the first
       analysis and after every reset, and reads each back. The capacitances stay as the kit
       gives them, and a missed unit fails the run.
     - ``make convergence``, outside CI: gear and trap at 10 Ohm and with the resistor left out
       agree within 0.011 mV dark and 0.011% at 20 pA (datasheet); ``tests/test_decks.py``,
       ``tests/test_mim_series.py``, ``tests/test_convergence.py``
   * - R23
     - The model missed its 5% at low light (+7.07% at 5 pA): its pedestals were a straight line,
       A0 was taken at one level, the sr kick was missing, and its errors were printed unsigned.
     - high
     - Pedestals at five levels, A0 as a table over the output level, the sr kick, signed errors,
       and a mandatory, complete parameter file.
     - own rows model_low_light, model_nint10, model_nint40 and model_dark at every corner
       (at most +2.61% and +0.34 mV); ``tests/test_model_params.py``
   * - R24
     - The dark output was worst when cold (-8.76 mV at ss_cold at -20 C), from the reset sample's
       pedestal, which grew with vclamp.
     - medium
     - The reset-sample switch is 2u with a 0.95u dummy (0.475 of it), so the pedestal on hr
       stays within 1 mV over the corners and temperatures.
     - own rows dark_cold (at most 0.94 mV) and dark_mismatch_cold (at most 5.1 mV); the dark
       row (at most 1.9 mV) and dark_mismatch (6.1 mV)
   * - R25
     - The read-noise stretch row missed by more than the pending list said: 6.23 mV at ss with
       bcs passives at 70 C.
     - medium
     - The quieter CTIA: Cl of 1.3 pF (the CTIA drives about 1.5 pF), folding sinks of four times
       the area at 0.6 of the gm (w 15 um, l 16 um), and a settle and gain release sized for the
       slower loop. The datasheet's claim that CL can't lower the 1/f part is withdrawn.
     - read_noise row at every corner (3.14 to 3.69 mV, worst ff_cold) and the goal of at most
       4.0 mV; the crossings' read noise (doc/crossings.rst)
   * - R26
     - The SNR's shot noise was the stationary .noise figure through the lagging loop (3.21 mV at
       tt) below the Poisson 3.96 mV, and the weighting had no 1/f test.
     - medium
     - The snr row counts q(Iph + Idark)Ts as Poisson through the measured conversion gain (4.02
       mV at tt, SNR 30.3), and prints the stationary figure beside it.
     - snr row; ``tests/test_cds_noise.py`` with H = 1/(sC(1 + s tau)) and a band-limited 1/f
       spectrum against their closed forms; ``tests/test_signal.py``
   * - R27
     - The CTIA gain depended on the input pair's gate-drain overlap through out moving fold2 by
       0.42% of its swing, so pre_layout=0 raised the high-gain output by 3.7%.
     - medium
     - The input pair is cascoded by two hv PMOS devices with their gate on vss, so the pair's
       drains move 0.0004% of out and the overlap no longer reaches inn. Longer NMOS cascodes cut
       fold2's motion only to 0.24% (4 um) or 0.165% (6 um) at a margin of 63.6 or 57.3 degrees,
       so they stay 2 um long (doc/failures.rst).
     - 20 pA high-gain output at tt with the OTA extracted (208.127 mV, ``signoff sim
       signoff/readout.toml signal --corner tt``) against the OTA schematic (208.132 mV,
       ``signoff sim signoff/tnetwork.toml signal --corner tt``), both with the T-network
       extracted: -0.002%
   * - R28
     - The OTA's A B B A rows put the A half on both end contacts (fold1's drain diffusion
       5.10 um2 against fold2's 2.85), and the sinks, mirror and cascodes had no end dummies.
     - low
     - Every matched row is drawn D A B D over D B A D with end dummies, so both halves share
       drains alike: fold1 and fold2 5.70 um2 each, top1 and top2 6.08 um2 each.
     - extracted OTA (``signoff extract signoff/ota.toml ota``): wiring on fold1 and fold2 15.25
       and 14.97 fF, on top1 and top2 7.92 and 8.23 fF; doc/datasheet.rst
   * - R29
     - The T-network's picture showed 167 identical squares with overlapping pin labels.
     - low
     - The layout script writes its unit map, and the picture colours every unit by role (Cf,
       C2, C1, dummy) without device text, with the pin names outside the outline.
     - doc/tnetwork_layout.png (``make pictures``)
   * - R30
     - A zero count put two switch edges on one clock edge.
     - low
     - A count of zero runs as one, so one clock cycle always separates the gain and sr edges
       and the sr and ss edges.
     - sequencer bench, whose monitor fails when two switches open on one edge, with n_int and
       n_settle at 0
   * - R31
     - The flow printed one slack, which at 1 MHz is always the hold slack.
     - low
     - Setup and hold slack apart at each corner, and the setup slack on a 10 ns clock too.
     - flow bench (setup 2.19 and 2.54 ns at 10 ns; hold 0.31 and 0.11 ns)
   * - R32
     - A user couldn't design with the datasheet: no sequencer ports or timing, operating
       conditions, conversion gain, read noise in electrons, linear range or area, and two
       3.6 V power figures.
     - low
     - The datasheet gives those, each figure with its run. The undrawn blocks' area is not yet
       known (the rest of the column is drawn in a later stage).
     - doc/datasheet.rst
   * - R33
     - The offset-storing stage holds its output only until the next reset, and a plate of Cin
       left near the rail by a 200 pA frame could carry tens of mV into the next 20 pA frame.
     - high
     - hold follows ss, so Cin rejoins the CTIA at the start of every reset, while az is closed
       and the loop is fast. The conversion that needs a longer hold samples out onto its own
       capacitor (column ADC stage).
     - bright_then_dark row of ``signoff run signoff/readout_os.toml`` (a 200 pA frame, then a
       20 pA frame, against the same after a dark frame, at every corner)
   * - R34
     - az and tr driven from the sr shifter can't store the offset, because that shifter swings
       only to vclamp and its outputs overlap for a few ns, so Cf2 is shorted to vcm.
     - high
     - az, tr and int each have a vdd shifter and PMOS or transmission-gate switches. The
       sequencer opens az on the sr edge and closes tr half a clock later, and opens tr half a
       clock before az closes again (dead times 500.5 to 501.8 ns at the shifter outputs at tt,
       ss_cold and ff_cold, ``benches/sequencer_check.spice``).
     - offset_immunity row at every corner; tr_before_az planted fault; the sequencer bench's
       overlap and dead-time checks
   * - R35
     - With only az and hold, the stored reset level has no cap, so an overloaded frame stores
       the railed level and reads near 0 mV.
     - high
     - Two more switches: cap (closed in az, NMOS from the vclamp shifter) and int (closed from
       half a clock after the reset sample to the end of the read, from a vdd shifter).
     - overload row of ``signoff run signoff/readout_os.toml``; overload case of
       ``benches/check_cds_os.spice``
   * - R36
     - Twice the CL overfills the window: the longer settle ramp puts the 20 pA signal sample
       near 1.7 V at ss with bcs passives, and three cycles of gain release leave 7 to 13% of the
       reset charge.
     - medium
     - CL of about 1.5 times (Cl 1.3 pF), five cycles of gain release (at least 4.48 low-gain
       tau at every corner) and a settle of 40, which keeps the signal sample under 1.6 V. A
       settle of 45 put it above 1.6 V at ff_cold and ss_bcs_cold.
     - frame bench's CTIA levels at the corners and crossings (doc/crossings.rst);
       ``benches/settling.spice``; frame_high_gain_us (72 us) and nint_proportional (at most
       1.48%) rows
   * - R37
     - The passive noise deck closes sr and ss, which on the offset-storing variant would close
       az, so the second amplifier holds x and the CTIA's noise barely reaches out.
     - medium
     - That variant's signal deck opens az and closes tr, int and hold, and gives x a noiseless
       DC path with its corner under 100 Hz. Its post script fails an operating point unless az
       and cap are open and tr, int and hold closed at their shifters, x lies within 20 mV of vcm
       and out within 100 mV of vcm.
     - signal bench of ``signoff/readout_os.toml`` at every corner; tests of
       ``readout/signal.py`` on an az-closed case
   * - R38
     - An ideal 0 V source in channel_os between its stage amplifier's input and vcm.
     - low
     - The input is wired to vcm. The offset testbench's second column carries its own 24 mV
       source.
     - ``tests/test_cell_sources.py``; offset_immunity row
