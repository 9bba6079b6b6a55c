Readout channel datasheet
=========================

The channel reads one column of a low-light image sensor on IHP SG13G2. A CTIA with T-network
feedback (high-gain Cfb 1.97 fF at tt, extracted, from the coupling bench of ``signoff run
signoff/tnetwork.toml``) holds the photodiode at vref and integrates its
current, and a two-capacitor CDS stores the ramp at two instants Ts = 20 us apart. The next stage
reads outs - outr. Every figure on this page names the run that made it and says whether it comes
from the schematic, from the extracted OTA and T-network (the other blocks stay schematics), or
from the channel model.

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
schematic. The detector's shot noise, 2q(Iph + Idark), passes through the simulated
transimpedance from pd to outs.

Run it with::

    make noise-budget

which runs ``signoff sim benches/design.toml noise_budget --corner tt,ss_hot -j 2 --out
build/noise_budget`` with the OTA and the T-network extracted. ss_hot is the worst corner of the
SNR row. The schematic column comes from the same command with ``--schematic --out
build/noise_budget_schematic``. Figures are mV rms at the CDS output.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11

   * - Contributor
     - tt, white
     - tt, 1/f
     - tt
     - ss_hot
     - tt, schematic
   * - OTA input pair
     - 2.86
     - 2.00
     - 3.49
     - 3.44
     - 3.64
   * - OTA folding sinks
     - 2.08
     - 2.75
     - 3.45
     - 3.50
     - 3.59
   * - OTA PMOS mirror
     - 1.39
     - 0.81
     - 1.61
     - 1.58
     - 1.69
   * - OTA tail source
     - 0.15
     - 0.08
     - 0.17
     - 0.16
     - 0.21
   * - OTA NMOS cascodes
     - 0.04
     - 0.07
     - 0.08
     - 0.07
     - 0.13
   * - OTA PMOS cascodes
     - 0.002
     - 0.002
     - 0.003
     - 0.003
     - 0.003
   * - Source followers (both)
     - 0.10
     - 0.01
     - 0.10
     - 0.11
     - 0.10
   * - Sampling switches, in .noise
     - 0.020
     - 0
     - 0.020
     - 0.025
     - 0.020
   * - Bias
     - 0.60
     - 0.36
     - 0.70
     - 0.68
     - 1.05
   * - T-network (open switches, MIM series resistance)
     - 0.022
     - 0
     - 0.022
     - 0.050
     - 0.022
   * - Level shifters
     - 0.005
     - 0
     - 0.005
     - 0.005
     - 0.005
   * - Bench Rref, 1 kOhm from vref_src to vref
     - 0.73
     - 0
     - 0.73
     - 0.66
     - 0.75
   * - Bench Rref_out, 100 MOhm on iref
     - 0.020
     - 0
     - 0.020
     - 0.020
     - 0.026
   * - **Read noise, circuit** (RSS of the above)
     -
     -
     - **5.27**
     - **5.25**
     - **5.55**
   * - Channel alone, without Rref and Rref_out
     -
     -
     - 5.22
     - 5.20
     - 5.50
   * - Photocurrent shot noise, 20 pA
     -
     -
     - 3.21
     - 2.90
     - 3.39
   * - Dark current shot noise (1.4 fA at 27 C, 100 fA at 70 C)
     -
     -
     - 0.03
     - 0.21
     - 0.03
   * - **Total noise**
     -
     -
     - **6.17**
     - **6.00**
     - **6.50**
   * - CDS output of the same bench's 20 pA frame (mV)
     -
     -
     - 197.8
     - 187.7
     - 213.9
   * - **SNR** (estimate)
     -
     -
     - **32.1**
     - **31.3**
     - **32.9**

The pair dummies, the CDS capacitors' series resistance, the supply resistors and the phase
drive buffers each give less than 0.003 mV. The circuit read noise equals the read_noise row of
the last sign-off run (5.269 mV at tt, 5.247 mV at ss_hot) and of the schematic run
(5.547 mV), and the SNR differs from the snr row by under 0.01 because this bench's frame reads
0.05 mV less than the signal testbench's.

The OTA sets the read noise. Its white part (input pair, sinks and mirror) is 3.80 mV and its 1/f
part 3.50 mV at tt. The folding sinks give more 1/f noise than the input pair, so the read noise
misses the 5 mV stretch goal mainly through 1/f noise of the sinks (w 15 um, l 4 um each). The
bias comes next. A scratch ``.noise`` run at out, not kept, shows the same 0.71 mV at the CTIA
output, so it enters through the OTA. The reference diode XMP0 on vbp gives 0.59 mV of it, and
the vbn and vbnc branches the rest. It is 0.70 mV extracted against 1.05 mV on the schematic, a difference
that was not traced.

The testbench's own reference adds 0.73 mV. Rref's 4 nV/rtHz reaches out with the high-gain
noise gain of about 1/beta, and Cref (10 pF) filters it only above 16 MHz. A reference with lower
impedance at the channel would bring the SNR at tt from 32.1 to 32.3. The 100 MOhm Rref_out on
iref adds 0.02 mV.

The signs were checked at both corners. No generator of any sg13_hv device, including the
sampling switches, which are fully on at this operating point, came out negative or NaN. The
generators of every device add up to its total, and the devices add up to the output spectrum
within 1e-6 at every frequency. ``readout/noise_budget.py`` fails the run if any of these
checks fails, because a negative thermal density would show as a NaN generator and a low total.

How the read noise scales
~~~~~~~~~~~~~~~~~~~~~~~~~

The white part goes as ``sqrt(alpha k T / (beta CL))``. It falls by the square root of any rise
of the feedback factor beta (about 1.3e-3 in high gain) or of the load CL (about 1.05 pF). The
1/f part is the OTA's input-referred 1/f voltage times the noise gain, so it goes as 1/beta and
does not depend on CL. With the white part at 3.9 mV and the 1/f part at 3.5 mV (all groups, tt,
extracted), a larger CL alone can't bring the read noise under 5 mV. The shot noise,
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
     - The same bench with sr open (a noiseless 1 Tohm path holds hr) reads 5.55 mV at tt and
       5.54 mV at ss_hot. Only the signal sample sees that load, so the read noise lies between
       5.27 and 5.55 mV. Taking each sample as half the variance gives 5.41 mV and an SNR of 31.5
       at tt (30.6 at ss_hot).
   * - The switches' noise on Cr and Cs is filtered by the followers before outs, while a held
       sample keeps its full kT/C.
     - The switches give 0.020 mV in .noise. Sampled kT/C on both 100 fF holds is 0.29 mV at tt
       (0.31 mV at 70 C), and with it in place of the .noise figure the read noise rises from
       5.269 to 5.277 mV.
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

Timing
------

The sequencer (``rtl/sequencer.sv``) runs from a 1 MHz clock and latches gain_low, n_int and
n_settle at the start of each frame. After reset every switch is closed. A phase whose count is
zero is skipped.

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
     - 3
     - 0
     - 1
     - 1
     - 1
     - 0
   * - Settle
     - n_settle (30 high gain, 4 low gain)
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

Both sample edges come from the same clock, so Ts is exactly n_int cycles. A high-gain frame
lasts 60 us and a low-gain frame 34 us. Read the CDS output 2 us into the read phase, as every
testbench here does.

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

.. figure:: ota_layout.png
   :width: 60%

   OTA layout, rendered from ``build/layout/ota.gds`` by ``make pictures``.

.. figure:: tnetwork_layout.png
   :width: 60%

   T-network layout, rendered from ``build/layout/tnetwork.gds`` by ``make pictures``.

Results
-------

The extracted figures come from the last sign-off run, ``signoff run signoff/readout.toml``
(build/signoff/readout/spec/values.csv), and the schematic figures from ``signoff sim
signoff/readout.toml frame signal linearity dark gain stability --schematic``. Both are the runs
of the README's results table, here corner by corner. signoff labels the extracted rows "on the
schematic" because the blocks other than the two cores are schematics. SNR and read noise are
estimates. The model column is the channel model's high-gain CDS output under the real sequencer,
with its parameters taken from block simulations of the extracted cores at that corner, from
``make model-bench``, which runs ``signoff sim signoff/readout.toml model`` once at each corner
(build/model/corners.csv), and the model row of ``signoff run signoff/readout.toml`` gives the same
figures. The model row of the specification compares it with the transistor
frame of the same bench (at most 5%): 1.96% at tt, 0.86% at ss_cold, 0.15% at ss_hot and 0.19% at
ff_cold. The model holds no nonlinear term inside its window, so it gives no INL, and its other
figures are not listed here.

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
     - 214.0
     - 198.0
     - 201.9
   * -
     - ss_cold
     - 198.2
     - 183.6
     - 182.0
   * -
     - ss_hot
     - 201.3
     - 186.9
     - 187.1
   * -
     - ff_cold
     - 239.2
     - 219.7
     - 219.3
   * - CDS output, 20 pA, high gain, signal testbench (at least 120 mV)
     - tt
     - 213.9
     - 197.9
     -
   * -
     - ss_cold
     - 199.5
     - 184.8
     -
   * -
     - ss_hot
     - 202.2
     - 187.7
     -
   * -
     - ff_cold
     - 240.5
     - 220.8
     -
   * - SNR at 20 pA, estimate (at least 15, stretch 22)
     - tt
     - 32.9
     - 32.1
     -
   * -
     - ss_cold
     - 35.0
     - 34.0
     -
   * -
     - ss_hot
     - 32.1
     - 31.3
     -
   * -
     - ff_cold
     - 35.9
     - 34.9
     -
   * - Read noise without shot noise, estimate, mV rms (stretch: at most 5)
     - tt
     - 5.55
     - 5.27
     -
   * -
     - ss_cold
     - 4.73
     - 4.50
     -
   * -
     - ss_hot
     - 5.50
     - 5.25
     -
   * -
     - ff_cold
     - 5.53
     - 5.22
     -
   * - Low-gain INL, 20 to 300 pA, % FS (at most 1)
     - tt
     - 0.011
     - 0.005
     -
   * -
     - ss_cold
     - 0.010
     - 0.004
     -
   * -
     - ss_hot
     - 0.008
     - 0.007
     -
   * -
     - ff_cold
     - 0.012
     - 0.008
     -
   * - Dark CDS output at 70 C, mV (at most 30)
     - tt
     - 1.6
     - 0.6
     -
   * -
     - ss_hot
     - 0.7
     - 1.9
     -
   * -
     - ff_cold
     - 3.8
     - 2.6
     -
   * - Gain sigma/mean, 20 mismatch samples at 70 C (at most 2%)
     - tt
     - 0.34%
     - 0.29%
     -
   * - Dark output under mismatch, worst of 20 samples at 70 C, mV (at most 30)
     - tt
     - 4.2
     - 7.1
     -
   * - Reset-phase phase margin, deg (at least 60)
     - tt
     - 69.5
     - 69.5
     -
   * -
     - ss_cold
     - 68.9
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
     - 842.2
     - 844.1
     -
   * -
     - ss_cold
     - 325.7
     - 327.3
     -
   * -
     - ss_hot
     - 493.2
     - 494.9
     -
   * -
     - ff_cold
     - 1206
     - 1209
     -
   * - Held reset sample change over 20 us, mV (at most 1)
     - ff_cold, 70 C
     - 0.003
     - 0.003
     -

The dark rows run at 70 C at tt, ss_hot and ff_cold only, and the mismatch rows at tt, 70 C.

Supply power
~~~~~~~~~~~~

Power is the average of all supplies over the three frames of the frame testbench. The
specification limits it at the typical corner only (at most 75 uW), and the other corners are
given for the supply design. The extracted figures come from ``signoff sim signoff/readout.toml
frame --corner tt,ss_cold,ss_hot,ff_cold -j 2 --out build/datasheet/frame``, one run at each
corner, because the last sign-off run's values.csv holds power at tt only. The schematic figures
come from the frame runs of the schematic run above.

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

Crossing corners
~~~~~~~~~~~~~~~~

Thirteen corners that cross the locked ones (slow transistors against fast passives, fast and
hot at low supply, vdd 3.6 V with vddd 1.08 V, and others) were run once with ``make crossings``,
OTA and T-network extracted (doc/crossings.rst). No block failed there. The smallest phase
margin is 67.5 degrees and the smallest overload output 322.8 mV, both at ss_bcs_cold. The
high-gain CDS output spans 183.8 to 222.1 mV, and the CTIA output at the signal sample reaches at
most 1.360 V, 0.24 V under the top of its window. The held reset sample of an overloaded frame
stays between 1.53 and 1.82 V, and every level shifter flips, 4.21 ns at worst. At vdd 3.6 V the
column takes 78.4 to 78.8 uW. The signal, linearity, dark and gain testbenches were not run at
the crossings.

Sequencer logic
~~~~~~~~~~~~~~~

The sequencer's self-checking testbench (``rtl/tb_sequencer.sv``) runs it in Icarus around the
channel model and checks every phase length and switch level for n_int and n_settle at 0, 1, 20,
30 and 255, a gain change between frames, a settings change during reset, rst_n asserted in
mid-frame, and the model's CDS output against light, n_int and gain. The reset test
(``rtl/tb_reset.sv``) drives rst_n from 1 and from X down to 0 and counts any X or Z output
after reset. ``signoff sim signoff/readout.toml sequencer --corner tt`` gives no failure and no
unknown output.

The sequencer goes through the kit's stock OpenROAD flow by ``flow/run.sh`` (``make flow``), and
each corner is then timed in its own OpenSTA session with only its Liberty and a 5% derate. From
``signoff sim signoff/readout.toml flow --corner tt``:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Cells, core area
     - 249, about 4,000 um2 in an 80 x 80 um core (66.5% utilisation)
   * - Worst slack at the slow corner (1.08 V, 125 C), 5% derate
     - 0.29 ns (hold; setup slack about 997 ns on the 1 us clock)
   * - Worst slack at the fast corner (1.32 V, -40 C), 5% derate
     - 0.11 ns (hold)
   * - Routing, DRC, antenna and limit violations
     - 0

The timing uses the platform's one nominal RC extraction, which is about 11% off the minimum and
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
parameters of the tt run of ``make model-bench`` (OTA and T-network extracted), written by
``make model-records`` and drawn by ``make plots``.

.. figure:: transfer.png
   :width: 100%

   CDS output against photocurrent over 20 us in both gains, channel model at tt
   (build/model/transfer.csv).

In high gain the output rises by about 10.2 mV/pA up to 60 pA (610 mV), reaches 759 mV at 70 pA,
and stays at 832 mV from 80 to 200 pA, because the reset sample is capped at 1.65 V while the
signal sample rises further. An overloaded pixel therefore never reads as dark. The transistor
frame testbench gives 844 mV at 200 pA at tt. In low gain the output is 14.5 mV at 20 pA and
246.3 mV at 300 pA. A dark frame reads -2.2 mV in either gain in the model, against 0.6 to
2.6 mV on the transistors at 70 C, because the model takes its sampling pedestals from a 1 kOhm
source.

.. figure:: n_int.png
   :width: 100%

   CDS output against n_int at 5 pA and in the dark, high gain, channel model at tt
   (build/model/n_int.csv). At 5 pA the CTIA output stays under 1.62 V at 255 cycles.

The output is close to proportional to n_int, but not exactly. With the dark frame taken off, the
output per cycle is 2.5% above that of 20 cycles at 10 cycles, 1.7% below it at 40 cycles and
3.2% below it at 255 cycles. The loop lag tau = CL/(beta gm) falls from 6.7 us to 6.0 us when sr
takes Cr off the load, and the ramp recovers that part of its lag during the integration, which
adds a nearly fixed share of a microsecond to every frame. A short integration is therefore read
slightly high. This is larger than the 1% of the plan's estimate. The transistors show it
too, and somewhat more strongly. Scratch runs of the model bench's transistor frame deck at tt,
OTA and T-network extracted, at n_int 10, 20 and 40 with 0 and 5 pA (not kept), give 3.6% above
at 10 cycles and 2.0% below at 40 cycles. The same runs read -4.8 mV in the dark, against
-2.2 mV in the model, and that difference makes up 2.6 mV of the model's 3.9 mV error at tt.

Over the corners the model's high-gain output at 20 pA is 182.0 to 219.3 mV (model column of the
results above), a spread of 19%, which follows Cfb (2.16 fF at the slow corners with wcs
passives, 1.84 fF at ff_cold with bcs).
