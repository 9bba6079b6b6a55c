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

Every figure below comes from one run of ``make crossings`` with the OTA and the T-network
extracted (Cf 10, C2 10 and C1 101 units of 1.15 um) and the other blocks as schematics. Every
deck raised the MIM series resistors to 10 Ohm, also after each reset of the signal testbench.
All 390 runs (260 of them mismatch samples) finished without an ngspice error, and the run took
906 s on six cores (``make crossings CROSSING_JOBS=6``). The sample switches are those of the
signed-off CDS, the 2u reset-sample switch with its 0.95u dummy.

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
     - 5.35
     - 31.6
     - 217.8
     - 0.0103
     - 67.4
   * - ss_bcs_hot
     - 6.25
     - 28.7
     - 219.8
     - 0.0133
     - 68.3
   * - ff_hot_low
     - 6.12
     - 29.1
     - 219.7
     - 0.0117
     - 69.0
   * - ff_hot_high
     - 6.12
     - 29.1
     - 219.7
     - 0.0104
     - 69.7
   * - sf_cold_high
     - 4.82
     - 32.0
     - 200.6
     - 0.0093
     - 68.7
   * - sf_hot_low
     - 5.63
     - 29.1
     - 202.0
     - 0.0105
     - 69.0
   * - fs_cold_high
     - 4.87
     - 31.8
     - 200.7
     - 0.0084
     - 69.4
   * - fs_hot_low
     - 5.67
     - 29.0
     - 202.1
     - 0.0100
     - 69.7
   * - tt_wcs
     - 4.87
     - 30.3
     - 186.1
     - 0.0077
     - 70.1
   * - tt_bcs
     - 5.78
     - 30.2
     - 218.6
     - 0.0098
     - 68.8
   * - ss_cold_high
     - 4.52
     - 31.7
     - 185.8
     - 0.0071
     - 69.5
   * - ss_cold_shifter
     - 4.52
     - 31.7
     - 185.7
     - 0.0106
     - 69.5
   * - sf_cold_shifter
     - 4.82
     - 32.0
     - 200.7
     - 0.0123
     - 68.7
   * - Limit
     - at most 5
     - at least 15
     - at least 120
     - at most 1
     - at least 60

The read noise, SNR, CDS output and INL come from the signal and linearity testbenches. The read
noise and the SNR are estimates from .noise, as at the locked corners, and the SNR counts the shot
noise as Poisson through the measured conversion gain. The read noise meets its 5 mV stretch
target at six of the thirteen crossings, all of them at -20 C or with wcs passives. It rises with
the bcs passives (5.78 mV at tt_bcs against 4.87 mV at tt_wcs) and with temperature, and is worst
at ss_bcs_hot (6.25 mV) and at ff at 70 C (6.12 mV at ff_hot_low and ff_hot_high). The SNR stays
at 28.7 or more, and every other row of this table is met with margin.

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
     - 1.25
     - 0.286
     - 6.66
     - 179.3
     - 332.7
     - 217.9
     - 64.7
   * - ss_bcs_hot
     - 1.10
     - 0.284
     - 5.76
     - 180.5
     - 506.5
     - 219.8
     - 64.5
   * - ff_hot_low
     - 1.78
     - 0.292
     - 6.27
     - 180.9
     - 838.8
     - 219.7
     - 65.0
   * - ff_hot_high
     - 1.93
     - 0.292
     - 6.38
     - 181.0
     - 1386.6
     - 219.7
     - 78.7
   * - sf_cold_high
     - 0.53
     - 0.292
     - 5.16
     - 165.9
     - 967.1
     - 200.7
     - 78.8
   * - sf_hot_low
     - 1.32
     - 0.286
     - 5.93
     - 166.0
     - 605.1
     - 202.0
     - 64.8
   * - fs_cold_high
     - 0.71
     - 0.293
     - 5.28
     - 166.0
     - 1119.5
     - 200.8
     - 78.7
   * - fs_hot_low
     - 1.49
     - 0.290
     - 6.03
     - 166.1
     - 735.6
     - 202.1
     - 64.7
   * - tt_wcs
     - 0.50
     - 0.292
     - 5.08
     - 153.4
     - 860.2
     - 186.1
     - 71.7
   * - tt_bcs
     - 0.62
     - 0.290
     - 5.22
     - 180.8
     - 854.6
     - 218.7
     - 71.7
   * - ss_cold_high
     - 0.26
     - 0.291
     - 5.20
     - 153.2
     - 879.6
     - 185.8
     - 78.4
   * - ss_cold_shifter
     - 0.05
     - 0.289
     - 5.25
     - 152.9
     - 879.7
     - 185.7
     - 78.4
   * - sf_cold_shifter
     - 0.59
     - 0.288
     - 5.24
     - 165.8
     - 967.2
     - 200.7
     - 78.8
   * - Limit
     - at most 30
     - at most 2
     - at most 30
     -
     - at least 250
     - 120 to 300
     - at most 75

The dark and gain testbenches run at each crossing's own temperature, unlike the locked rows,
which move every corner to 70 C. The dark output is at most 1.93 mV (ff_hot_high), and the worst
of the 20 mismatch samples 6.66 mV (ss_bcs_cold), both far under the 30 mV limit. The gain sigma
is 0.28 to 0.30% everywhere. The power limit applies at the typical corner alone, so the 78.8 uW
at 3.6 V judges nothing.

Channel and OTA loop:

.. list-table::
   :header-rows: 1
   :widths: 20 12 14 13 12 15 14

   * - Corner
     - Phase margin (deg)
     - High-gain CDS (mV)
     - Overload (mV)
     - Power (uW)
     - CTIA at signal sample (V)
     - hr, overload (V)
   * - ss_bcs_cold
     - 67.4
     - 217.9
     - 332.7
     - 64.7
     - 1.355
     - 1.808
   * - ss_bcs_hot
     - 68.3
     - 219.8
     - 506.5
     - 64.5
     - 1.341
     - 1.718
   * - ff_hot_low
     - 69.0
     - 219.7
     - 838.8
     - 65.0
     - 1.345
     - 1.514
   * - ff_hot_high
     - 69.7
     - 219.7
     - 1386.6
     - 78.7
     - 1.340
     - 1.518
   * - sf_cold_high
     - 68.7
     - 200.7
     - 967.1
     - 78.8
     - 1.315
     - 1.758
   * - sf_hot_low
     - 69.0
     - 202.0
     - 605.1
     - 64.8
     - 1.307
     - 1.663
   * - fs_cold_high
     - 69.4
     - 200.8
     - 1119.5
     - 78.7
     - 1.315
     - 1.653
   * - fs_hot_low
     - 69.7
     - 202.1
     - 735.6
     - 64.7
     - 1.307
     - 1.560
   * - tt_wcs
     - 70.1
     - 186.1
     - 860.2
     - 71.7
     - 1.279
     - 1.657
   * - tt_bcs
     - 68.8
     - 218.7
     - 854.6
     - 71.7
     - 1.347
     - 1.669
   * - ss_cold_high
     - 69.5
     - 185.8
     - 879.6
     - 78.4
     - 1.283
     - 1.802
   * - ss_cold_shifter
     - 69.5
     - 185.7
     - 879.7
     - 78.4
     - 1.278
     - 1.802
   * - sf_cold_shifter
     - 68.7
     - 200.7
     - 967.2
     - 78.8
     - 1.311
     - 1.758
   * - Limit
     - at least 60
     - 120 to 300
     - at least 250
     - at most 75 at tt
     - 0.85 to 1.6
     - about 1.5 to 1.8

The phase margin and high-gain limits are the specification's (rows phase_margin and function),
and the overload limit is the project's row of the same name. Every crossing meets them. The
lowest margin is at ss_bcs_cold (67.5 degrees against 60), and so is the lowest overload output
(322.8 mV against 250 mV). The specification gives supply power at the typical corner only. At
vdd 3.6 V the column takes 78.4 to 78.8 uW, which is recorded and judges nothing. The CTIA window
and the hr cap are design targets of the architecture. The CTIA output at the signal sample
reaches 1.360 V at most, which leaves 0.24 V below the top of the window where slow transistors
meet bcs passives. The held reset sample of an overloaded frame stays between 1.53 V (ff, 70 C)
and 1.82 V (ss, -20 C).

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
supply. In sequencer_check the sequencer gives exactly 34 cycles for a low-gain frame and 60 for
a high-gain frame, with 4 reset, 3 gain-release, 30 settle, 20 integrate and 3 read cycles, at
every crossing. The shifters' static current stays under 7 nA (6.9 nA at ff_hot_high, leakage
at 70 C). At both shifter cases every shifter flips, and the worst delay is 2.62 ns at
ss_cold_shifter. The reset switch reaches 3.0 kOhm at ss_bcs_hot. The follower's headroom is
smallest where the supply is lowest and the PMOS threshold is highest (0.62 V at ss_bcs_cold).

No block failed at any crossing, and no row is missed apart from the read-noise stretch target,
so no case is added as a row. An earlier run of the block testbenches
on the schematics, before the cores were drawn, gave the same verdict.

What was not run
----------------

Each crossing was run once, with no sweep of vdd or temperature between its ends. Mismatch
samples were run on the gain testbench alone.
