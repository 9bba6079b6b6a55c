Crossing corners
================

Sign-off judges the channel at four corners: tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C, wcs
passives), ss_hot (3.0 V, 70 C, wcs) and ff_cold (3.6 V, -20 C, bcs). The specification's
ranges (3.0 to 3.6 V, -20 to 70 C) also allow corners that cross these, where slow transistors
meet fast passives, fast transistors run hot at low supply, or the logic supply is low while the
analog supply is high. Each block's shortest testbench and the channel testbenches of the
specification rows are run once at thirteen such crossings, outside CI, to show that no block
stops working and no row is missed between the locked corners.

Corners
-------

vddd follows vdd (1.08 V at 3.0 V, 1.2 V at 3.3 V, 1.32 V at 3.6 V), so that a low-supply
crossing is low on both domains and a high-supply crossing takes the most power from both. The
two shifter cases break this on purpose. At vdd 3.6 V with vddd 1.08 V the cross-coupled PMOS pair of a
level shifter is strongest against a pull-down that is driven from the lowest logic level, and
this is where a shifter would stick. Typical passives are used where the transistors are skewed
(sf, fs), because the passive extremes are already crossed with ss and tt.

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 8 8 10 40

   * - Corner
     - Process
     - vdd (V)
     - vddd (V)
     - Temp (C)
     - Passives
     - Case
   * - ss_bcs_cold
     - ss
     - 3.0
     - 1.08
     - -20
     - bcs
     - Slow and cold against fast passives. It is also the headroom case of the CTIA output,
       where the smallest Cfb gives the largest ramp and the folded cascode swings least.
   * - ss_bcs_hot
     - ss
     - 3.0
     - 1.08
     - 70
     - bcs
     - Slow and hot against fast passives
   * - ff_hot_low
     - ff
     - 3.0
     - 1.08
     - 70
     - bcs
     - Fast and hot at low supply, with the passives of ff_cold
   * - ff_hot_high
     - ff
     - 3.6
     - 1.32
     - 70
     - bcs
     - Fast and hot at high supply
   * - sf_cold_high
     - sf
     - 3.6
     - 1.32
     - -20
     - typical
     - Skewed process, cold end
   * - sf_hot_low
     - sf
     - 3.0
     - 1.08
     - 70
     - typical
     - Skewed process, hot end
   * - fs_cold_high
     - fs
     - 3.6
     - 1.32
     - -20
     - typical
     - Skewed process, cold end
   * - fs_hot_low
     - fs
     - 3.0
     - 1.08
     - 70
     - typical
     - Skewed process, hot end
   * - tt_wcs
     - tt
     - 3.3
     - 1.2
     - 27
     - wcs
     - Typical transistors against slow passives
   * - tt_bcs
     - tt
     - 3.3
     - 1.2
     - 27
     - bcs
     - Typical transistors against fast passives
   * - ss_cold_high
     - ss
     - 3.6
     - 1.32
     - -20
     - wcs
     - ss_cold at the top of the supply
   * - ss_cold_shifter
     - ss
     - 3.6
     - 1.08
     - -20
     - wcs
     - Level shifters at vdd 3.6 V with vddd 1.08 V. Every other testbench runs here too, so it
       also serves as ss_cold_high with a low logic supply.
   * - sf_cold_shifter
     - sf
     - 3.6
     - 1.08
     - -20
     - typical
     - Level shifters at vdd 3.6 V with vddd 1.08 V, sf. It also serves as sf_cold_high with a
       low logic supply.

The corners and testbenches are in ``benches/crossings.toml``. It includes no limits file,
because the locked rows would then judge these corners as well, the power row among them, which
the specification gives at the typical corner alone.

Running the crossings
---------------------

Run every testbench at every crossing with::

    make crossings

The target builds the layouts, then runs ``signoff sim benches/crossings.toml BENCH --corner
NAMES -j 3`` once for each testbench, with every crossing in NAMES, so at most three runs share
the machine. The gain testbench is run with ``--samples 20``, the fixed seeds of the rows
gain_sigma and dark_mismatch. A testbench that fails does not stop the others, but the target
then fails. Each run keeps its deck and log in ``build/crossings/BENCH/spec/BENCH/NAME`` (a
mismatch sample in ``NAME_sample_N``), and the printed figures of a testbench are in
``build/crossings/BENCH.txt``. The OTA and the T-network are simulated as extracted from their
layouts, and the other blocks as schematics.

At the end ``python3 -m readout.crossings`` gathers the figures of the specification rows into
``build/crossings/summary.csv`` and fails on any missing run, missing sample or garbled figure.
It prints the two tables of the section below as reStructuredText and writes them to
``build/crossings/summary.rst``, so you can refresh this page from a new run without retyping.
It also prints the worst crossing of each figure against its row's limit.

.. list-table::
   :header-rows: 1
   :widths: 20 22 58

   * - Testbench
     - Block
     - Figures used here
   * - stability
     - OTA in the reset loop
     - phase margin (pm_deg)
   * - frame
     - whole channel under its sequencer
     - high_gain_mv, overload_mv, power_uw, CTIA output at the signal sample, held reset sample
       of the overloaded frame
   * - check_tnetwork
     - T-network
     - reset switch resistance
   * - coupling
     - T-network
     - Cfb, direct in-to-out capacitance
   * - check_cds
     - CDS
     - sr resistance (2.2 V gate, 1.3 V), ss resistance (full gate, 1.6 V)
   * - check_follower
     - follower
     - smallest gain over 0.85 to 1.6 V, headroom (vdd - out at 1.6 V in)
   * - sequencer_check
     - sequencer and level shifters
     - phase lengths in cycles, worst shifter delay, supply of the sr shifter, static current
   * - signal
     - whole channel, 20 pA, high gain
     - read noise and SNR (estimates from .noise), CDS output (cds_mv)
   * - linearity
     - whole channel, low gain
     - INL over 20 to 300 pA (inl_pct)
   * - dark
     - whole channel, no photocurrent
     - dark CDS output (cds_mv)
   * - gain
     - whole channel, 20 mismatch samples
     - gain sigma over mean (gain_mv_per_pa), largest dark output of the samples (dark_mv)

The bias mirror has no testbench of its own. It feeds the OTA, the followers and the sr cap in
the stability and frame testbenches.

Results
-------

Every figure below comes from one run of ``make crossings`` on the quieter CTIA (the OTA with its
cascoded input pair and long folding sinks, Cl of 1.3 pF, five cycles of gain release and a
settle of 40), with the OTA and the T-network extracted (Cf 10, C2 10 and C1 101 units of
1.15 um) and the other blocks as schematics. Every deck raised the MIM series resistors to 10
Ohm, also after each reset of the signal testbench. All 442 runs (260 of them mismatch samples),
including the settling and nint testbenches, finished without an ngspice error, and the run took
1,198 s on six cores (``make crossings CROSSING_JOBS=6``).

Specification rows:

.. list-table::
   :header-rows: 1

   * - Corner
     - Read noise (mV rms)
     - SNR
     - CDS output (mV)
     - INL (% FS)
     - Phase margin (deg)
   * - ss_bcs_cold
     - 3.76
     - 38.4
     - 226.2
     - 0.0094
     - 67.4
   * - ss_bcs_hot
     - 4.14
     - 36.9
     - 226.8
     - 0.0097
     - 67.2
   * - ff_hot_low
     - 4.08
     - 37.1
     - 226.9
     - 0.0109
     - 67.8
   * - ff_hot_high
     - 4.08
     - 37.1
     - 227.0
     - 0.0091
     - 68.5
   * - sf_cold_high
     - 3.37
     - 38.8
     - 207.7
     - 0.0083
     - 68.8
   * - sf_hot_low
     - 3.72
     - 37.2
     - 208.0
     - 0.0098
     - 68.1
   * - fs_cold_high
     - 3.42
     - 38.6
     - 207.7
     - 0.0084
     - 69.4
   * - fs_hot_low
     - 3.76
     - 37.0
     - 207.9
     - 0.0102
     - 68.8
   * - tt_wcs
     - 3.30
     - 37.9
     - 191.5
     - 0.0074
     - 69.8
   * - tt_bcs
     - 3.94
     - 37.7
     - 226.3
     - 0.0082
     - 68.1
   * - ss_cold_high
     - 3.15
     - 38.6
     - 191.7
     - 0.0082
     - 69.8
   * - ss_cold_shifter
     - 3.15
     - 38.6
     - 191.7
     - 0.0114
     - 69.8
   * - sf_cold_shifter
     - 3.37
     - 38.8
     - 207.8
     - 0.0130
     - 68.8
   * - Limit
     - at most 5
     - at least 15
     - at least 120
     - at most 1
     - at least 60

The read noise, SNR, CDS output and INL come from the signal and linearity testbenches. The read
noise and the SNR are estimates from .noise, as at the locked corners, and the SNR counts the shot
noise as Poisson through the measured conversion gain. The read noise is at most 4.14 mV
(ss_bcs_hot), under the 5 mV stretch target at every crossing. It rises with the bcs passives
(3.94 mV at tt_bcs against 3.30 mV at tt_wcs) and with temperature. The SNR stays at 36.9 or more,
and the phase margin at 67.2 degrees or more, above the 65 degrees that the quieter CTIA aims at.

.. list-table::
   :header-rows: 1

   * - Corner
     - Dark (mV)
     - Gain sigma (%)
     - Worst dark, mismatch (mV)
     - Low-gain frame (mV)
     - Overload (mV)
     - High-gain frame (mV)
     - Power (uW)
   * - ss_bcs_cold
     - 1.60
     - 0.423
     - 6.41
     - 180.0
     - 324.7
     - 226.2
     - 62.3
   * - ss_bcs_hot
     - 0.85
     - 0.413
     - 4.28
     - 181.2
     - 496.5
     - 226.9
     - 60.7
   * - ff_hot_low
     - 1.64
     - 0.415
     - 5.07
     - 181.6
     - 829.1
     - 226.9
     - 61.0
   * - ff_hot_high
     - 1.78
     - 0.415
     - 5.17
     - 181.7
     - 1375.1
     - 226.9
     - 73.9
   * - sf_cold_high
     - 0.35
     - 0.421
     - 4.49
     - 166.5
     - 956.0
     - 207.7
     - 75.9
   * - sf_hot_low
     - 1.13
     - 0.417
     - 4.57
     - 166.6
     - 595.6
     - 208.0
     - 61.0
   * - fs_cold_high
     - 0.57
     - 0.420
     - 4.32
     - 166.6
     - 1106.7
     - 207.7
     - 75.7
   * - fs_hot_low
     - 1.33
     - 0.415
     - 4.77
     - 166.7
     - 724.3
     - 207.9
     - 60.7
   * - tt_wcs
     - 0.32
     - 0.421
     - 4.52
     - 153.9
     - 848.5
     - 191.5
     - 68.1
   * - tt_bcs
     - 0.40
     - 0.415
     - 4.46
     - 181.5
     - 844.8
     - 226.3
     - 68.1
   * - ss_cold_high
     - 0.06
     - 0.424
     - 4.76
     - 153.7
     - 866.3
     - 191.7
     - 75.5
   * - ss_cold_shifter
     - 0.19
     - 0.435
     - 5.03
     - 153.5
     - 866.3
     - 191.7
     - 75.5
   * - sf_cold_shifter
     - 0.39
     - 0.433
     - 4.45
     - 166.5
     - 956.1
     - 207.8
     - 75.9
   * - Limit
     - at most 30
     - at most 2
     - at most 30
     -
     - at least 250
     - 120 to 300
     - at most 75

The dark and gain testbenches run at each crossing's own temperature, unlike the locked rows,
which move every corner to 70 C. The dark output is at most 1.78 mV (ff_hot_high), and the worst
of the 20 mismatch samples 6.41 mV (ss_bcs_cold), both far under the 30 mV limit. The gain sigma
is 0.41 to 0.44% everywhere. The power limit applies at the typical corner alone, so the 75.9 uW
at 3.6 V (sf_cold_high and sf_cold_shifter) judges nothing.

Channel and OTA loop:

.. list-table::
   :header-rows: 1
   :widths: 18 11 12 11 10 13 12 13

   * - Corner
     - Phase margin (deg)
     - High-gain CDS (mV)
     - Overload (mV)
     - Power (uW)
     - CTIA at signal sample (V)
     - hr at reset sample (V)
     - hr, overload (V)
   * - ss_bcs_cold
     - 67.4
     - 226.2
     - 324.7
     - 62.3
     - 1.459
     - 1.233
     - 1.820
   * - ss_bcs_hot
     - 67.2
     - 226.8
     - 496.5
     - 60.7
     - 1.438
     - 1.211
     - 1.734
   * - ff_hot_low
     - 67.8
     - 226.9
     - 829.1
     - 61.0
     - 1.441
     - 1.214
     - 1.528
   * - ff_hot_high
     - 68.5
     - 226.9
     - 1375.1
     - 73.9
     - 1.435
     - 1.210
     - 1.537
   * - sf_cold_high
     - 68.8
     - 207.7
     - 956.0
     - 75.9
     - 1.408
     - 1.201
     - 1.776
   * - sf_hot_low
     - 68.1
     - 208.0
     - 595.6
     - 61.0
     - 1.394
     - 1.186
     - 1.679
   * - fs_cold_high
     - 69.4
     - 207.7
     - 1106.7
     - 75.7
     - 1.407
     - 1.200
     - 1.671
   * - fs_hot_low
     - 68.8
     - 207.9
     - 724.3
     - 60.7
     - 1.393
     - 1.185
     - 1.576
   * - tt_wcs
     - 69.8
     - 191.6
     - 848.5
     - 68.1
     - 1.360
     - 1.169
     - 1.675
   * - tt_bcs
     - 68.1
     - 226.3
     - 844.8
     - 68.1
     - 1.445
     - 1.220
     - 1.684
   * - ss_cold_high
     - 69.8
     - 191.7
     - 866.3
     - 75.5
     - 1.367
     - 1.176
     - 1.822
   * - ss_cold_shifter
     - 69.8
     - 191.7
     - 866.3
     - 75.5
     - 1.362
     - 1.171
     - 1.822
   * - sf_cold_shifter
     - 68.8
     - 207.8
     - 956.1
     - 75.9
     - 1.403
     - 1.196
     - 1.776

The phase margin and high-gain limits are the specification's (rows phase_margin and function),
and the overload limit is the project's row of the same name. Every crossing meets them. The
lowest margin is at ss_bcs_hot (67.2 degrees against 60), and the lowest overload output at
ss_bcs_cold (324.7 mV against 250 mV). The specification gives supply power at the typical
corner only. At vdd 3.6 V the column takes 73.9 to 75.9 uW, which is recorded and judges nothing.
The CTIA window and the hr cap are design targets of the architecture. The CTIA output at the
signal sample reaches 1.459 V at most (ss_bcs_cold), which leaves 0.14 V below the top of the
window. The reset sample hr lies at 1.233 V at most, at least 0.29 V under the cap that the
overloaded frame shows, and the held reset sample of an overloaded frame stays between 1.53 V
(ff, 70 C) and 1.82 V (ss, -20 C).

The blocks below did not change with the quieter CTIA. Their table is from the previous run of
``make crossings``; at ss_bcs_cold this run gives the same follower gain and headroom, sample
switch and reset switch resistances and Cfb (build/crossings/check_*.txt and coupling.txt), and
the other crossings were not compared one by one.

Blocks:

.. list-table::
   :header-rows: 1
   :widths: 20 10 11 11 10 12 9 10 10

   * - Corner
     - Follower gain
     - Follower headroom (V)
     - sr (kOhm)
     - ss (kOhm)
     - Reset switch (Ohm)
     - Cfb (fF)
     - Worst shifter delay (ns)
     - sr shifter supply (V)
   * - ss_bcs_cold
     - 0.9989
     - 0.62
     - 175.1
     - 8.92
     - 2036
     - 1.801
     - 2.62
     - 2.47
   * - ss_bcs_hot
     - 0.9988
     - 0.73
     - 71.2
     - 13.28
     - 2996
     - 1.802
     - 3.73
     - 2.30
   * - ff_hot_low
     - 0.9989
     - 0.83
     - 11.4
     - 8.98
     - 2508
     - 1.802
     - 3.96
     - 1.85
   * - ff_hot_high
     - 0.9990
     - 1.43
     - 11.4
     - 4.85
     - 1965
     - 1.802
     - 3.91
     - 1.85
   * - sf_cold_high
     - 0.9991
     - 1.30
     - 59.5
     - 3.85
     - 1552
     - 1.965
     - 2.15
     - 2.36
   * - sf_hot_low
     - 0.9989
     - 0.81
     - 38.0
     - 11.94
     - 2867
     - 1.966
     - 3.44
     - 2.19
   * - fs_cold_high
     - 0.9991
     - 1.25
     - 14.2
     - 3.49
     - 1446
     - 1.965
     - 2.68
     - 2.14
   * - fs_hot_low
     - 0.9988
     - 0.75
     - 15.6
     - 9.80
     - 2623
     - 1.966
     - 4.21
     - 1.97
   * - tt_wcs
     - 0.9990
     - 1.03
     - 24.4
     - 5.88
     - 2010
     - 2.129
     - 3.01
     - 2.17
   * - tt_bcs
     - 0.9990
     - 1.03
     - 24.4
     - 5.88
     - 2010
     - 1.802
     - 3.01
     - 2.17
   * - ss_cold_high
     - 0.9991
     - 1.22
     - 175.1
     - 4.04
     - 1606
     - 2.129
     - 2.32
     - 2.47
   * - ss_cold_shifter
     - 0.9991
     - 1.22
     - 175.1
     - 4.04
     - 1606
     - 2.129
     - 2.62
     - 2.47
   * - sf_cold_shifter
     - 0.9991
     - 1.30
     - 59.5
     - 3.85
     - 1552
     - 1.965
     - 2.37
     - 2.36
   * - Target
     - at least 0.9
     -
     -
     -
     - under 4000
     -
     -
     -

These targets are the architecture's, and the specification gives none for the blocks. Cfb is
the extracted high-gain feedback capacitance of the coupling bench, and the direct in-to-out
capacitance is 0.0528 fF at every crossing (the project's row in_out_coupling allows 0.1 fF).
The worst shifter delay is the largest of the rise and fall delays of the four shifters, and at
every crossing it is the rising edge of the sr shifter, which runs from its weak 0.5 uA replica
supply. In sequencer_check the sequencer gives exactly 36 cycles for a low-gain frame and 72 for
a high-gain frame, with 4 reset, 5 gain-release, 40 settle, 20 integrate and 3 read cycles, at
every crossing. The shifters' static current stays under 7 nA (6.9 nA at ff_hot_high, leakage
at 70 C). At both shifter cases every shifter flips, and the worst delay is 2.62 ns at
ss_cold_shifter. The reset switch reaches 3.0 kOhm at ss_bcs_hot. The follower's headroom is
smallest where the supply is lowest and the PMOS threshold is highest (0.62 V at ss_bcs_cold).

No block failed at any crossing, and no row is missed, the read-noise stretch target included,
so no case is added as a row. An earlier run of the block testbenches
on the schematics, before the cores were drawn, gave the same verdict.

What was not run
----------------

Each crossing was run once, with no sweep of vdd or temperature between its ends. Mismatch
samples were run on the gain testbench alone.
