Readout channel datasheet
=========================

The channel reads one column of a low-light image sensor on IHP SG13G2. A CTIA with T-network
feedback (high-gain Cfb 1.97 fF at tt, extracted, from the coupling bench of ``signoff run
signoff/tnetwork.toml``) holds the photodiode at vref and integrates its
current, and a two-capacitor CDS stores the ramp at two instants Ts = 20 us apart. The next stage
reads outs - outr. Every figure on this page names the run that made it and says whether it comes
from the schematic, from the extracted OTA and T-network (the other blocks stay schematics), or
from the channel model. The conditions are those of `Operating conditions`_.

Noise budget
------------

Every noise figure here is an estimate. ngspice has no periodic noise analysis, so the budget
takes the stationary output noise of ``.noise`` at one operating point and weights its power
spectrum by the CDS transfer ``|2 sin(pi f Ts)|^2`` (``readout/cds_noise.py``). The operating
point is that of the signal testbench. The channel sits in high-gain integration with both
samples tracking and no DC photocurrent, noiseless 1 Tohm paths give the open integrator a DC
solution, gmin is 1e-15, and the run fails unless out lies in the 0.85 to 1.6 V window and in is
within 1 mV of vref. ngspice keeps one spectrum for each noise generator of each device, and
``readout/noise_budget.py`` sorts the devices into the groups below. It assigns the OTA's devices
by their gate net, so the extracted netlist with its renumbered devices is handled like the
schematic. The detector's shot noise is taken as a Poisson count of q(Iph + Idark)Ts electrons
through the conversion gain that the same bench's 20 pA transient measured. The stationary
figure, 2q(Iph + Idark) through the simulated transimpedance from pd to outs with the CDS weight,
is given below it. It reads about 20% lower because the loop's lag (tau near 10 us) filters the
last part of the integration out of the stationary picture, while a charge count over Ts is what
the sensor sees.

Run it with::

    make noise-budget

which runs ``signoff sim benches/design.toml noise_budget --corner tt,ss_hot -j 2 --out
build/noise_budget`` with the OTA and the T-network extracted. ss_hot is the worst corner of the
SNR row. Figures are mV rms at the CDS output, extracted.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Contributor
     - tt, white
     - tt, 1/f
     - tt
     - ss_hot
   * - OTA input pair
     - 2.35
     - 1.81
     - 2.97
     - 2.87
   * - OTA folding sinks
     - 1.27
     - 0.70
     - 1.45
     - 1.43
   * - OTA PMOS mirror
     - 1.02
     - 0.58
     - 1.18
     - 1.10
   * - OTA tail source
     - 0.11
     - 0.065
     - 0.13
     - 0.12
   * - OTA pair cascodes
     - 0.018
     - 0.035
     - 0.039
     - 0.038
   * - OTA NMOS cascodes
     - 0.0090
     - 0.0051
     - 0.010
     - 0.0064
   * - OTA PMOS cascodes
     - 0.0017
     - 0.0013
     - 0.0021
     - 0.0020
   * - Source followers (both)
     - 0.10
     - 0.013
     - 0.10
     - 0.11
   * - Sampling switches, in .noise
     - 0.020
     - 2.4e-13
     - 0.020
     - 0.026
   * - Bias
     - 0.39
     - 0.22
     - 0.45
     - 0.43
   * - T-network (open switches, MIM series resistance)
     - 0.021
     - 5.1e-20
     - 0.021
     - 0.047
   * - Level shifters
     - 0.0040
     - 6.8e-09
     - 0.0040
     - 0.0041
   * - Bench Rref, 1 kOhm from vref_src to vref
     - 0.60
     - 0
     - 0.60
     - 0.53
   * - Bench Rref_out, 100 MOhm on iref
     - 0.015
     - 0
     - 0.015
     - 0.015
   * - **Read noise, circuit**
     -
     -
     - **3.59**
     - **3.46**
   * - Channel alone, without Rref and Rref_out
     -
     -
     - 3.54
     - 3.42
   * - Read noise in electrons, through the measured conversion gain
     -
     -
     - 43.2 e
     - 45.0 e
   * - Conversion gain (uV/e), from the bench's 20 pA frame
     -
     -
     - 83.1
     - 76.8
   * - Photocurrent shot noise, 20 pA, Poisson
     -
     -
     - 4.15
     - 3.84
   * - Dark current shot noise, Poisson (1.4 fA at 27 C, 100 fA at 70 C)
     -
     -
     - 0.03
     - 0.27
   * - **Total noise**
     -
     -
     - **5.49**
     - **5.17**
   * - CDS output of the same bench's 20 pA frame (mV)
     -
     -
     - 207.5
     - 191.8
   * - **SNR (estimate)**
     -
     -
     - **37.8**
     - **37.1**
   * - Shot noise of both currents, stationary, through the lagging loop
     -
     -
     - 3.08
     - 2.74

The pair and end dummies, the CDS capacitors' series resistance, the supply resistors and the
phase drive buffers each give less than 0.003 mV. The circuit read noise and the SNR equal the
read_noise and snr rows of ``signoff run signoff/readout.toml`` (3.590 mV and 37.80 at tt,
3.458 mV and 37.08 at ss_hot). With every block as its schematic the read noise is 3.80 mV at tt
(``signoff sim signoff/readout.toml signal --schematic``, in the schematic run of the results
below).

The OTA sets the read noise. Its white part (input pair, sinks and mirror) is 2.87 mV and its 1/f
part 2.02 mV at tt. The input pair now gives the most of both. The folding sinks (w 15 um, l 16
um each) carry four times the gate area of the first cut at 0.6 of its gm, so their 1/f part fell
from 2.76 to 0.70 mV, and the pair cascodes, whose sources see the pair's high output impedance,
add only 0.04 mV. The bias comes next with 0.45 mV. It enters through the OTA, mostly from the
reference diode XMP0 on vbp.

The testbench's own reference adds 0.60 mV. Rref's 4 nV/rtHz reaches out with the high-gain
noise gain of about 1/beta, and Cref (10 pF) filters it only above 16 MHz. A reference with lower
impedance at the channel would bring the SNR at tt from 37.8 to 38.0. The 100 MOhm Rref_out on
iref adds 0.02 mV.

The signs were checked at both corners. No generator of any sg13_hv device, including the
sampling switches, which are fully on at this operating point, came out negative or NaN. The
generators of every device add up to its total, and the devices add up to the output spectrum
within 1e-6 at every frequency. ``readout/noise_budget.py`` fails the run if any of these
checks fails, because a negative thermal density would show as a NaN generator and a low total.

How the read noise scales
~~~~~~~~~~~~~~~~~~~~~~~~~

The white part goes as ``sqrt(alpha k T / (beta CL))``. It falls by the square root of any rise
of the feedback factor beta (about 1.3e-3 in high gain) or of the load CL (about 1.5 pF). The
1/f part is the OTA's input-referred 1/f voltage times the noise gain, but the loop's pole (about
16 kHz) lies near 1/Ts, so the CDS weight meets the 1/f spectrum through the loop's roll-off, and
a larger CL lowers the weighted 1/f part as well. Raising Cl from 0.8 to 1.3 pF alone took the
read noise from 5.29 to 4.37 mV at tt (doc/failures.rst). A larger CL also lengthens the settle
ramp and the low-gain tau, so it must come with the settle count and gain release that fit the
window (`Gain release and settle counts`_). The Poisson shot noise,
``sqrt(q I Ts)/Cfb``, depends on neither beta nor CL.

Approximations
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Approximation
     - Size
   * - Both samples track at the operating point, while the signal sample is taken with Cr
       already off the load, so tau = CL/(beta gm) has fallen by Cr/(beta gm).
     - The same bench with sr open (a noiseless 1 Tohm path holds hr) reads 3.74 mV at tt and
       3.61 mV at ss_hot. Only the signal sample sees that load, so the read noise lies between
       3.59 and 3.74 mV. Taking each sample as half the variance gives 3.67 mV and an SNR of 37.5
       at tt (36.7 at ss_hot).
   * - The switches' noise on Cr and Cs is filtered by the followers before outs, while a held
       sample keeps its full kT/C.
     - The switches give 0.020 mV in .noise. Sampled kT/C on both 100 fF holds is 0.29 mV at tt
       (0.31 mV at 70 C), and with it in place of the .noise figure the read noise rises from
       3.590 to 3.602 mV.
   * - The noise at outs stands in for outs - outr. Above the loop bandwidth the weight's mean of
       2 counts the outs path twice in place of the outr path.
     - The follower and switch paths are equal, and together they give 0.1 mV. A scratch
       ``.noise`` run of outs - outr, not kept, gives 0.11 mV for them at one read instant.
   * - The reset kT/C on the integrator is left out.
     - It is held on Cf from the reset edge and common to both samples, so CDS cancels it.
   * - The 1 Tohm DC paths, noiseless, put a corner with Cfb under 100 Hz.
     - The CDS weight there is below 2e-4.

Ports
-----

The channel is ``cells/channel.spice``. The switch inputs are vddd logic, and high closes the
switch.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - Analog supply, 3.3 V (3.0 to 3.6 V)
   * - vddd
     - supply
     - Logic supply of the level shifters' inputs, 1.2 V (1.08 to 1.32 V)
   * - vss
     - supply
     - Ground
   * - iref
     - input
     - Bias reference. 1 uA is sunk from it, and its diode-connected PMOS sets every PMOS source.
   * - vref
     - input
     - 0.9 V reference on the OTA's non-inverting input, the level that pd is held at
   * - pd
     - input
     - Photodiode, the CTIA's input. Photocurrent leaves pd, so out rises.
   * - rst
     - input
     - Reset switch across the T-network (in to out)
   * - gain
     - input
     - Gain switch across C2. Closed for low gain (Cf alone, 24.1 fF at tt, extracted, from the same coupling
       bench).
   * - sr
     - input
     - Reset-sample switch onto Cr. Its shifter runs from vclamp, so hr can't follow out above
       about 1.5 to 1.8 V.
   * - ss
     - input
     - Signal-sample switch onto Cs
   * - outr
     - output
     - Follower output of the reset sample hr
   * - outs
     - output
     - Follower output of the signal sample hs. The CDS output is outs - outr.

Operating conditions
--------------------

Every figure on this page holds for the conditions below, which are those of every testbench.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Typical
   * - Analog supply vdd
     - 3.0 to 3.6 V
     - 3.3 V
   * - Logic supply vddd (level shifter inputs and sequencer)
     - 1.08 to 1.32 V
     - 1.2 V
   * - Temperature
     - -20 to 70 C
     - 27 C
   * - Bias current sunk from iref
     - 1 uA
     - 1 uA
   * - Reference vref, through 1 kOhm with 10 pF to ground
     - 0.9 V
     - 0.9 V
   * - Load on outr and on outs (the next stage)
     - 1 pF each
     - 1 pF each
   * - Photodiode capacitance on pd
     - 1.3 pF
     - 1.3 pF
   * - Sequencer clock
     - 1 MHz
     - 1 MHz

Sequencer
---------

The sequencer (``rtl/sequencer.sv``) runs on vddd from a 1 MHz clock and drives the four switch
inputs of the channel through its level shifters. High closes a switch.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 1 MHz clock. Every switch edge follows a rising edge.
   * - rst_n
     - input
     - Reset, active low. Asserting it is asynchronous and closes every switch at once, with no
       clock needed. Its release passes a two-flop synchroniser.
   * - gain_low
     - input
     - Low gain (Cf alone) when high, latched at the start of each frame
   * - n_int[7:0]
     - input
     - Integration count, cycles from the reset sample to the signal sample, latched at the
       start of each frame
   * - n_settle[7:0]
     - input
     - Settle count, cycles from gain release to the reset sample, latched at the start of each
       frame
   * - rst, gain, sr, ss
     - output
     - Switch drives to the channel's shifters
   * - valid
     - output
     - High in the read phase, while outs - outr holds the frame's CDS output

After rst_n rises, the sequencer leaves reset on the second rising clock edge and spends one idle
cycle, so the first frame's reset phase begins on the third rising edge. A release that misses the
first flop's recovery time adds one cycle. The testbenches release rst_n at 0.2 us, so the first
frame starts on the 2.5 us edge. Each phase then runs for the cycles below.

.. list-table::
   :header-rows: 1
   :widths: 20 30 10 10 10 10 10

   * - Phase
     - Cycles
     - rst
     - gain
     - sr
     - ss
     - valid
   * - Reset
     - 4
     - 1
     - 1
     - 1
     - 1
     - 0
   * - Gain release
     - 5
     - 0
     - 1
     - 1
     - 1
     - 0
   * - Settle
     - n_settle (40 high gain, 4 low gain)
     - 0
     - gain_low
     - 1
     - 1
     - 0
   * - Integrate
     - n_int (20)
     - 0
     - gain_low
     - 0
     - 1
     - 0
   * - Read
     - 3
     - 0
     - gain_low
     - 0
     - 0
     - 1

A count of zero runs as one, so at least one clock cycle always separates the gain and sr edges
and the sr and ss edges. Both sample edges come from the same clock, so Ts is exactly n_int
cycles. A high-gain frame lasts 72 us and a low-gain frame 36 us (frame_high_gain_us row, from
the read phases of two high-gain frames in the frame testbench). Read the CDS output 2 us into
the read phase, as every testbench here does.

Gain release and settle counts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gain release must last at least four low-gain time constants. Reset charge that is still on
pd when gain opens moves onto the high-gain feedback and grows by Cf/Cfb at out. The settle count
sets how far the high-gain loop has settled at the reset sample, and it also sets the level of both
samples, because the photocurrent ramps out through the whole settle phase. At 20 pA the signal
sample must stay under 1.6 V, the top of the CTIA window, and the reset sample must stay clear of
the sr cap (1.5 to 1.8 V).

``benches/settling.spice`` measures both time constants on one 20 pA high-gain frame. It samples
out at four equal steps after the rst edge (1 us apart) and after the gain edge (10 us apart), and
takes tau from the ratio of the second differences, which removes the ramp. The run stops with an
error when no decay stands clear of the transient's tolerance. Run it with ``signoff sim
benches/design.toml settling --corner tt --schematic``, or with benches/crossings.toml at a
crossing corner. The CTIA levels come from the 20 pA frame of the frame testbench. Schematic
figures:

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 14 12 12

   * - Corner
     - Low-gain tau (us)
     - Release (tau)
     - High-gain tau (us)
     - Settle (tau)
     - Reset sample hr (V)
     - Signal sample out (V)
   * - tt
     - 0.970
     - 5.16
     - 10.41
     - 3.84
     - 1.249
     - 1.478
   * - ss_cold
     - 0.863
     - 5.80
     - 9.27
     - 4.32
     - 1.229
     - 1.439
   * - ss_hot
     - 1.115
     - 4.48
     - 11.98
     - 3.34
     - 1.208
     - 1.418
   * - ff_cold
     - 0.824
     - 6.07
     - 8.86
     - 4.51
     - 1.300
     - 1.552
   * - ss_bcs_cold
     - 0.853
     - 5.86
     - 9.15
     - 4.37
     - 1.296
     - 1.549
   * - ss_bcs_hot
     - 1.101
     - 4.54
     - 11.82
     - 3.38
     - 1.271
     - 1.524
   * - ff_hot_low
     - 1.073
     - 4.66
     - 11.56
     - 3.46
     - 1.275
     - 1.527

The low-gain tau is longest at ss_hot of all the locked and crossing corners, so five cycles of
release give at least 4.48 tau and leave at most 1.1% of the reset charge on pd. Four cycles
would give 3.6 tau there. The sr cap is lowest at ff_hot_low (1.53 V), 0.26 V above that corner's
reset sample.

A settle count of 45 put the 20 pA signal sample at 1.614 V at ff_cold and 1.610 V at
ss_bcs_cold, above the window, so the default is 40, which leaves 3.3 to 4.5 high-gain tau at the
reset sample. The output per cycle at n_int 10 and 40 then lies within 1.40% of that at 20 cycles
at every corner (nint_proportional row, at most 2%, from ``benches/nint.spice``) and within 1.43%
at the crossings (sf_cold_shifter), against 1.47% with 45 cycles. The settling left at the reset
sample partly offsets the lag that sr removes when it opens (see `Transfer and integration
time`_), so the shorter settle reads closer to proportional.

.. figure:: frame.png
   :width: 100%

   One high-gain frame at 20 pA at tt, OTA and T-network extracted: the CTIA output with both
   held samples, outs - outr, and the four switch drives. From the transient of ``make
   noise-budget`` (``build/noise_budget/spec/noise_budget/tt/frame.txt``), which replays the
   sequencer's phase table from PWL sources instead of co-simulating it. Drawn by ``make plots``.

Drawn blocks
------------

The OTA and the T-network are drawn from the kit's device generators by ``layout/ota.tcl`` and
``layout/tnetwork.tcl`` (``make layout``). The other blocks are schematics with estimated wire
loads, and the join between the two cores is estimated in ``cells/channel.spice``. Sizes come from
the area figures of ``signoff run signoff/ota.toml`` and ``signoff run signoff/tnetwork.toml``.

.. list-table::
   :header-rows: 1
   :widths: 16 18 66

   * - Core
     - Size
     - Content
   * - OTA
     - 42.8 x 40.2 um
     - Input pair in two rows of twelve 12.5 um fingers, common centroid, a dummy at each row end,
       one n-well on tail. Sinks, cascodes and mirror as A B B A pairs.
   * - T-network
     - 34.8 x 42.9 um
     - 11 x 11 core of 1.15 um MIM units (Cf 10, C2 10, C1 101) in a ring of vss dummies 3.28 um
       out, Cf and C2 in rows centred on the array, reset and gain switches with half-size dummies
       at the south edge

The drawn cores take 1,720.6 um2 (OTA) and 1,491.8 um2 (T-network) by the area figures of
those runs, 3,212 um2 together. The CDS, the followers, the bias and the level shifters are not
drawn yet. Their MIM plates alone (Cl 531 um2, Cr and Cs 66 um2 each, the vclamp capacitor
100 um2) add 763 um2, so one column takes at least about 4,000 um2 before its other devices and
wiring. The sequencer's core is 80 x 80 um (4,124 um2 of cells), and one sequencer can drive the
switches of many columns.

.. figure:: ota_layout.png
   :width: 60%

   OTA layout, rendered from ``build/layout/ota.gds`` by ``make pictures``.

.. figure:: tnetwork_layout.png
   :width: 60%

   T-network layout, rendered from ``build/layout/tnetwork.gds`` by ``make pictures``. Each MIM
   unit is coloured by its role from the layout script's own unit map: Cf red, C2 blue, C1 green
   and the vss dummies grey.

Accurate transients
-------------------

The kit's cap_cmim writes every MIM unit as 55 mOhm in series with its capacitor, a time
constant near 1e-16 s, and on the T-network's floating t node the transient then followed
ngspice's integration method. Every testbench that holds MIM units therefore includes
``benches/mim_series.spice``, which lists the expanded circuit, alters each unit's series
resistor to 10 Ohm before the first analysis and again after every ``reset``, and reads every
one back. The run fails if a unit is missed. The capacitances stay as the kit gives them, and
10 Ohm with a 2.17 fF unit is 2e-14 s, still far beyond any time constant of the channel.

``make convergence`` (outside CI) reruns the dark frame and the 20 pA signal frame at tt and
27 C, OTA and T-network extracted, with gear and with trap, at 10 Ohm and with the series
resistor left out (each unit written as its bare cmim_core capacitor). They agree within
0.011 mV in the dark and 0.011% at 20 pA, against bounds of 0.05 mV and 0.1%. Figures in mV from
its last run (40 s):

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Frame
     - gear, 10 Ohm
     - trap, 10 Ohm
     - gear, left out
     - trap, left out
   * - Dark, magnitude
     - 0.571
     - 0.576
     - 0.574
     - 0.582
   * - 20 pA
     - 201.062
     - 201.076
     - 201.064
     - 201.083

The same runs at 1 kOhm read 0.42 mV dark and 201.16 mV at 20 pA. They are printed as a record
and not judged, because 1 kOhm with the 100 fF holds and the 0.8 pF load gives 0.1 to 0.8 ns,
near the 2 ns switch edges, and changes how the switch charge splits. Raising the resistors to
10 Ohm moved the signal testbench at tt from 197.87 to 199.56 mV (+0.85%) and the dark output at
70 C from +0.60 to -1.27 mV before the sample switches were resized (``signoff sim
signoff/readout.toml signal`` and ``dark --corner tt``, extracted).

Results
-------

The extracted figures come from the last sign-off run, ``signoff run signoff/readout.toml``
(build/signoff/readout/spec/values.csv), and the schematic figures from ``signoff sim
signoff/readout.toml frame signal linearity dark gain stability --schematic -j 1 --out
build/datasheet/schematic``. signoff labels the extracted rows "on the schematic" because the
blocks other than the two cores are schematics. SNR and read noise are estimates. The model
column is the channel model under the real sequencer, with its parameters taken from block
simulations of the extracted cores at that corner, from the model and model_dark benches of the
same sign-off run. Every transient runs with the MIM series resistors at 10 Ohm (see
`Accurate transients`_).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Model row (at most 5%, or 1 mV in the dark), model minus transistors
     - tt, ss_cold, ss_hot, ff_cold
   * - 20 pA, high gain (the specification's row)
     - +1.24%, +0.97%, +1.25%, +1.21%
   * - 5 pA, high gain
     - +2.29%, +1.67%, +2.07%, +2.61%
   * - 20 pA, n_int 10
     - +1.37%, +1.04%, +1.27%, +1.46%
   * - 20 pA, n_int 40
     - +1.02%, +0.78%, +1.09%, +0.90%
   * - Dark, high gain, at 70 C
     - +0.24, +0.13, +0.13, +0.34 mV

The model reads about 1% high at 20 pA at every corner, an error that grows with the integrated
charge, so it is a gain error whose cause has not been found (doc/failures.rst). Its pedestals are
tables over five levels, its A0 a table over the output level, and it carries the sr kick.

.. list-table::
   :header-rows: 1
   :widths: 40 16 14 14 16

   * - Figure and limit
     - Corner
     - Schematic
     - Extracted
     - Model
   * - CDS output, 20 pA over 20 us, high gain, under the sequencer (120 to 300 mV)
     - tt
     - 216.9
     - 201.1
     - 203.5
   * -
     - ss_cold
     - 199.0
     - 185.5
     - 187.2
   * -
     - ss_hot
     - 200.6
     - 187.0
     - 189.3
   * -
     - ff_cold
     - 236.6
     - 218.1
     - 220.6
   * - CDS output, 20 pA, high gain, signal testbench (at least 120 mV)
     - tt
     - 216.9
     - 201.1
     -
   * -
     - ss_cold
     - 198.9
     - 185.4
     -
   * -
     - ss_hot
     - 200.6
     - 187.0
     -
   * -
     - ff_cold
     - 236.5
     - 218.1
     -
   * - SNR at 20 pA, Poisson shot noise, estimate (at least 15, stretch 22)
     - tt
     - 30.7
     - 30.3
     -
   * -
     - ss_cold
     - 32.1
     - 31.7
     -
   * -
     - ss_hot
     - 29.4
     - 28.9
     -
   * -
     - ff_cold
     - 32.4
     - 32.0
     -
   * - Read noise without shot noise, estimate, mV rms (stretch: at most 5)
     - tt
     - 5.57
     - 5.29
     -
   * -
     - ss_cold
     - 4.74
     - 4.52
     -
   * -
     - ss_hot
     - 5.52
     - 5.26
     -
   * -
     - ff_cold
     - 5.55
     - 5.23
     -
   * - Read noise in electrons, estimate
     - tt
     - 
     - 65.6
     -
   * -
     - ss_cold
     - 
     - 60.8
     -
   * -
     - ss_hot
     - 
     - 70.3
     -
   * -
     - ff_cold
     - 
     - 59.9
     -
   * - Conversion gain, uV/e, from the signal testbench
     - tt
     - 
     - 80.5
     -
   * -
     - ss_cold
     - 
     - 74.3
     -
   * -
     - ss_hot
     - 
     - 74.9
     -
   * -
     - ff_cold
     - 
     - 87.3
     -
   * - Low-gain INL, 20 to 300 pA, % FS (at most 1)
     - tt
     - 0.015
     - 0.008
     -
   * -
     - ss_cold
     - 0.013
     - 0.007
     -
   * -
     - ss_hot
     - 0.015
     - 0.009
     -
   * -
     - ff_cold
     - 0.017
     - 0.010
     -
   * - Dark CDS output at 70 C, magnitude, mV (at most 30)
     - tt
     - 1.9
     - 1.6
     - 1.8
   * -
     - ss_hot
     - 1.3
     - 1.0
     - 1.1
   * -
     - ff_cold
     - 2.2
     - 1.9
     - 2.3
   * - Dark CDS output at -20 C, magnitude, mV (own row, at most 5)
     - tt
     - 0.50
     - 0.39
     -
   * -
     - ss_cold
     - 0.60
     - 0.82
     -
   * -
     - ff_cold
     - 0.99
     - 0.94
     -
   * - Gain sigma/mean, 20 mismatch samples at 70 C (at most 2%)
     - tt
     - 0.34%
     - 0.29%
     -
   * - Dark output under mismatch, worst of 20 samples at 70 C, mV (at most 30)
     - tt
     - 6.1
     - 6.1
     -
   * - Dark output under mismatch, worst of 20 samples at -20 C, mV (own row, at most 30)
     - tt
     - 4.8
     - 5.1
     -
   * - Reset-phase phase margin, deg (at least 60)
     - tt
     - 69.4
     - 69.4
     -
   * -
     - ss_cold
     - 68.8
     - 68.8
     -
   * -
     - ss_hot
     - 69.7
     - 69.6
     -
   * -
     - ff_cold
     - 68.5
     - 68.6
     -
   * - Overloaded high-gain frame at 200 pA, mV (at least 250)
     - tt
     - 855
     - 857
     -
   * -
     - ss_cold
     - 336
     - 337
     -
   * -
     - ss_hot
     - 510
     - 512
     -
   * -
     - ff_cold
     - 1215
     - 1217
     -
   * - Held reset sample change over 20 us, mV (at most 1)
     - ff_cold, 70 C
     - 0.002
     - 0.001
     -

The dark rows at 70 C run at tt, ss_hot and ff_cold, and those at -20 C at tt, ss_cold and
ff_cold, since ss_cold moved to 70 C is ss_hot and the other way round. The mismatch rows run at
tt. The schematic and extracted columns differ by about 8% in high gain. Most of it is the drawn
T-network, whose Cfb is 1.97 fF against 1.78 fF on the schematic. Besides, the extraction writes
every MOS with pre_layout=0 while the schematic uses the kit's default, which changes the hv
PMOS input pair's gate-drain overlap. Because out moves fold2 by 0.42% of its swing, the
inn-to-fold2 capacitance adds to Cfb, and that alone raised the high-gain output by 3.7% in
design review R27. Compare a schematic figure only with another schematic figure. The extracted
figures, with pre_layout=0 in both cores, are the signed-off ones.

Supply power
~~~~~~~~~~~~

Power is the average of all supplies over the three frames of the frame testbench. The
specification limits it at the typical corner only (at most 75 uW), and the other corners are
given for the supply design. The extracted figures come from the frame runs of ``signoff run
signoff/readout.toml`` at each corner (build/signoff/readout/spec/frame/CORNER/run.log), and the
schematic figures from the frame runs of the schematic run above.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Corner
     - Schematic (uW)
     - Extracted (uW)
     - Limit
   * - tt (3.3 V, 27 C)
     - 71.7
     - 71.7
     - at most 75
   * - ss_cold (3.0 V, -20 C)
     - 64.7
     - 64.7
     -
   * - ss_hot (3.0 V, 70 C)
     - 64.5
     - 64.5
     -
   * - ff_cold (3.6 V, -20 C)
     - 79.2
     - 79.2
     -

At 3.6 V the column takes 79.2 uW at ff_cold, the most of any corner, locked or crossing.

Crossing corners
~~~~~~~~~~~~~~~~

Thirteen corners that cross the locked ones (slow transistors against fast passives, fast and
hot at low supply, vdd 3.6 V with vddd 1.08 V, and others) were run once with ``make crossings``,
OTA and T-network extracted (doc/crossings.rst), with the signal, linearity, dark and gain
(20 mismatch samples) testbenches as well as the block testbenches. No block failed and every
binding row holds there. The read-noise stretch target is missed at seven of them, worst at
ss_bcs_hot (6.25 mV, SNR 28.7). The smallest phase margin is 67.4 degrees and the smallest
overload output 332.7 mV, both at ss_bcs_cold. The high-gain CDS output under the sequencer spans 185.7 to 219.9 mV,
the dark output stays under 1.93 mV and the worst dark under mismatch under 6.66 mV. At vdd
3.6 V the crossings take 78.4 to 78.8 uW, under the 79.2 uW of ff_cold.

Sequencer logic
~~~~~~~~~~~~~~~

The sequencer's self-checking testbench (``rtl/tb_sequencer.sv``) runs it in Icarus around the
channel model, with the typical parameters of ``model/params_tt.txt`` (made by ``make
model-params`` from the model bench at tt). It checks every phase length and switch level for
n_int and n_settle at 0, 1, 20, 40 and 255, fails if two switches open on one clock edge, and
checks a gain change between frames, a settings change during reset, rst_n asserted in every
phase and in the synchroniser's latency, and the model's CDS output against light, n_int and
gain. The reset test (``rtl/tb_reset.sv``) drives rst_n from 1 and from X down to 0 with the
clock stopped and counts any X or Z output. ``signoff run signoff/readout.toml`` gives no failure
and no unknown output.

The sequencer goes through the kit's stock OpenROAD flow by ``flow/run.sh`` (``make flow``), and
each corner is then timed in its own OpenSTA session with only its Liberty and a 5% derate, on
the 1 MHz clock and again on a 10 ns clock so that the logic depth shows. The flow bench then
simulates the flow's final Verilog with the kit's cell models in Icarus under the sequencer's
testbench, once with a clean release of rst_n and once with each net of the rst_n tree held low
over the first clock edge. From the flow bench of ``signoff run signoff/readout.toml``:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Cells, core area
     - 271, 4,124 um2 in an 80 x 80 um core
   * - Setup and hold slack at the slow corner (1.08 V, 125 C), 1 MHz, 5% derate
     - 996.67 ns and 0.274 ns
   * - Setup and hold slack at the fast corner (1.32 V, -40 C), 1 MHz, 5% derate
     - 997.35 ns and 0.102 ns
   * - Setup slack on a 10 ns clock, slow and fast
     - 6.67 ns and 7.35 ns
   * - Gate-level failures, clean and split release of rst_n
     - 0
   * - Routing, DRC, antenna and limit violations
     - 0

The worst path on the 10 ns clock runs from the n_settle input (2 ns port budget) through the
zero-count logic into the latched settle count. rst_n reaches only the two synchroniser flops.
The gate-level simulation has zero delay, because Icarus ignores the specify blocks of the kit's
cell models, so the reset tree's skew is modelled by holding each reset net over an edge. The
timing uses the platform's one nominal RC extraction, which is about 11% off the minimum and
maximum RC that a sign-off extraction would use.

Noise spectrum
--------------

.. figure:: noise_spectrum.png
   :width: 100%

   Output noise density at outs, total and the largest groups, and the CDS-weighted rms below
   each frequency with the weight ``|2 sin(pi f Ts)|^2``. Estimate from ``.noise`` at tt, OTA and
   T-network extracted, from ``make noise-budget``
   (``build/noise_budget/spec/noise_budget/tt/spectra.csv``). Drawn by ``make plots``.

The weighted rms gathers between about 3 kHz and 100 kHz, where the first lobes of the weight
meet the integrator's noise. Below 1 kHz the weight removes the 1/f noise, and above 1 MHz the
loop has rolled off.

Transfer and integration time
-----------------------------

These records are too long for sign-off, so they come from the channel model, with the
parameters that the model bench of ``signoff run signoff/readout.toml`` took at tt (OTA and
T-network extracted, ``build/signoff/readout/spec/model/tt/model_params.txt``), written by
``python3 -m readout.model_records transfer`` and ``n_int`` with those parameters (``make
model-records`` does the same from its own model bench runs) and drawn by ``make plots``.

.. figure:: transfer.png
   :width: 100%

   CDS output against photocurrent over 20 us in both gains, channel model at tt
   (build/model/transfer.csv).

In high gain the output rises by about 10.2 mV/pA and stays linear up to 65 pA (663 mV). It
reaches 772 mV at 70 pA and stays at 845 mV from 75 to 200 pA, because the reset sample is capped
near 1.65 V while the signal sample rises further. An overloaded pixel therefore never reads as
dark. The transistor frame testbench gives 857 mV at 200 pA at tt (overload row). In low gain the
output is 17.5 mV at 20 pA and 249.1 mV at 300 pA. A dark frame reads 0.8 mV in high gain and
1.0 mV in low gain in the model.

.. figure:: n_int.png
   :width: 100%

   CDS output against n_int at 5 pA and in the dark, high gain, channel model at tt
   (build/model/n_int.csv). At 5 pA the CTIA output stays within its window at 255 cycles.

The output is close to proportional to n_int, but not exactly. With the dark frame taken off, the
output per cycle at 5 pA is 2.1% above that of 20 cycles at 10 cycles, 1.4% below it at 40
cycles and 2.4% below it at 255 cycles. The loop lag tau = CL/(beta gm) falls when sr takes Cr
off the load, and the ramp recovers that part of its lag during the integration, which adds a
nearly fixed share of a microsecond to every frame, so a short integration reads slightly high.
The transistors show the same. The model rows compare model and transistors at n_int 10 and 40
directly (+1.04 to +1.46% and +0.78 to +1.09%, signed, model minus transistors).

Over the corners the model's high-gain output at 20 pA is 187.2 to 220.6 mV (model column of the
results above), which follows Cfb (larger at the slow corners with wcs passives, smaller at
ff_cold with bcs).
