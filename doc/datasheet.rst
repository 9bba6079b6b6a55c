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

Offset-storing variant
----------------------

``cells/channel_os.spice`` keeps the CTIA, the bias and the shifters of the passive channel and
replaces Cr, Cs and both followers with one switched-capacitor stage (``cells/cds_os.spice``)
around a second amplifier (``cells/amp_os.spice``). Cin (1.40 pF) couples the CTIA output to the
amplifier's inverting input x, and Cf2 (1.40 pF) closes the loop, so the gain Cin/Cf2 is 1.
While az is closed the amplifier is a unity-gain follower, Cin stores the CTIA's reset level less
the amplifier's offset and Cf2 stores the offset. When az opens on the reset sample and tr
closes half a clock later, out becomes vcm - (V(t) - V(t_sr)) with no term in the offset. At the
start of the read the hold switch disconnects Cin and out holds. The next stage reads
vcm - out.

.. code-block:: text

    ctia --hold--+--cap (gate at vclamp)--+-- Cin --+-- x --(-)\
                 +--int-------------------+         |          amp_os >--+-- out (1 pF)
                                                    +-- Cf2 -- f  (+)/   |
                                                    |          |   |     |
                                                    +---az-----|---|-----+
                                            vcm --az-----------+   |
                                                   f --tr-- out    vcm

The cap switch is an NMOS driven from the vclamp shifter, so the reset level that Cin stores is
capped at 1.71 to 1.91 V over the four corners (model bench), as hr is in the passive CDS. int, a transmission gate from a vdd
shifter, carries the signal from half a clock after the reset sample, so an overloaded frame
reads 1.18 V or more (overload row) and never as dark. The switches on x, f, vcm and out are PMOS or
transmission gates from vdd shifters. vcm is 2.2 V, which leaves the amplifier's PMOS cascodes
0.5 V of headroom at vdd 3.0 V. out can fall from vcm to within 0.05 V of ground (model bench,
an input step larger than the stage can follow), and an overloaded frame takes it to 0.24 to
1.02 V. The amplifier is an
NMOS-input folded cascode of 2.0 uA, the budget of the two followers that it replaces, with an
open-loop gain of at least 1,215 and a phase margin of 88 to 89 degrees in both the az and the
tr states at the four corners (``signoff sim benches/design.toml check_amp_os``, schematic).

Ports
~~~~~

The ports are those of the passive channel, with these changes.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Function
   * - vcm
     - input
     - 2.2 V reference of the stage, its output level in the dark
   * - ss
     - input
     - Drives the hold switch. Closed, Cin follows the CTIA. Open, out holds.
   * - az
     - input
     - Auto-zero. Unity gain on the amplifier and Cf2's far plate on vcm.
   * - tr
     - input
     - Cf2's far plate on out
   * - cap
     - input
     - Capped input path, from the vclamp shifter, closed in auto-zero
   * - int
     - input
     - Input path from half a clock after the reset sample to the end of the read
   * - out
     - output
     - Stage output. The frame's output is vcm - out.

Inside channel_os the amplifier's non-inverting input (vcm_amp of cds_os) is wired to vcm. The
offset testbench inserts its own 24 mV source in series with that input, in a testbench copy of
the channel that forms its second column.

sr, outr and outs are absent. The sequencer's edges for az, tr, cap and int are given in
`Sequencer`_. After power-up the amplifier brings out from 0 V to within 10 mV of vcm in 6.1 to
7.5 us (stage_start_us of the frame testbench at the four corners), and a frame whose reset
overlaps that loses its level, so the first frame after power-up must be discarded. The
testbenches release rst_n at 20.2 us, and their first frame starts on the 22.5 us edge.

Results
~~~~~~~

The figures come from ``signoff run signoff/readout_os.toml`` with the OTA and the T-network
extracted and the other blocks as schematics. Every locked row of the specification is judged
there on vcm - out. The passive column repeats the extracted figures of ``signoff run
signoff/readout.toml``.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - Limit
     - Offset-storing
     - Passive
     - Worst corner (offset-storing)
   * - Output, 20 pA over 20 us, high gain, under the sequencer
     - 120 to 300 mV
     - 186.2 to 220.4 mV (tt 201.7)
     - 191.5 to 226.5 mV (tt 207.5)
     - ss_hot
   * - Overloaded high-gain frame at 200 pA
     - at least 250 mV
     - 1,177 to 1,963 mV
     - 327.8 mV and more
     - ss_cold
   * - SNR at 20 pA (estimate)
     - at least 15
     - 36.1 to 37.9
     - 37.1 to 38.7
     - ss_hot
   * - Read noise without shot noise (estimate)
     - stretch: at most 5 mV rms
     - 3.23 to 3.79 mV
     - 3.14 to 3.69 mV
     - ff_cold
   * - Low-gain INL, 20 to 300 pA
     - at most 1% FS
     - 0.009 to 0.013% FS
     - 0.0094% FS or less
     - ff_cold
   * - Dark output at 70 C
     - at most 30 mV
     - 0.86 to 2.00 mV
     - 1.8 mV or less
     - ff_cold
   * - Reset-phase phase margin
     - at least 60 deg
     - 70.0 to 71.9 deg
     - 68.3 to 69.1 deg
     - ff_cold
   * - Supply power at tt
     - at most 75 uW
     - 68.4 uW
     - 68.1 uW
     - tt
   * - Output change for 24 mV in series with the amplifier's input (own row)
     - at most 0.5 mV
     - 0.069 to 0.079 mV
     -
     - ss_hot
   * - 20 pA output after a 200 pA frame against after a dark frame (own row)
     - at most 1 mV
     - 0.018 to 0.050 mV
     -
     - ss_cold
   * - Model against the transistors, 20 pA, signed
     - at most 5%
     - +0.60 to +1.00%
     - +0.58 to +0.83%
     - ff_cold

At vdd 3.6 V the variant takes up to 76.4 uW (ff_cold), which the typical power row does not
judge. Its phase margin is higher than the passive channel's because Cin sits in series with
the amplifier's virtual ground, so the CTIA sees a little less load at its crossing.

Model rows of the variant, model minus transistors, at tt, ss_cold, ss_hot and ff_cold, from
``signoff sim signoff/readout_os.toml model model_dark --corner tt,ss_cold,ss_hot,ff_cold -j 2``,
run after the stage probe of the output range was widened (it first stepped the input by 1.8 V,
which the stage follows, so the model's lower end of out read 0.42 to 0.44 V and now reads 0.01
to 0.04 V). The rows moved by 0.02% or less, and the overload case is the only one that reaches
that end. The model is
``model/cds_os.sv`` (gain G, output range, capped reset level and a pedestal table over five
levels) on the CTIA of ``model/channel.sv`` without its passive CDS, so with no sr load step, and
the stage's kick on the CTIA at its az and tr edges is applied at the sr edge.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Model row (at most 5%, or 1 mV in the dark)
     - tt, ss_cold, ss_hot, ff_cold
   * - 20 pA, high gain (the specification's row)
     - +0.83%, +0.60%, +0.81%, +1.00%
   * - 5 pA, high gain
     - +0.23%, +0.33%, +0.43%, +0.01%
   * - 20 pA, n_int 10
     - -0.01%, -0.32%, -0.08%, +0.25%
   * - 20 pA, n_int 40
     - +1.07%, +0.88%, +1.15%, +1.13%
   * - Dark, high gain, at 70 C
     - -0.24, -0.14, -0.14, -0.40 mV

Offset and fixed-pattern noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the passive channel the two followers read hr and hs through different PMOS devices, so their
threshold mismatch is part of every column's dark output. The offset-storing stage stores its
amplifier's offset instead. Over the same 20 fixed-seed mismatch samples the spread of the dark
output is

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, 20 mismatch samples at tt
     - Limit
     - Offset-storing
     - Passive
   * - Sigma of the signed dark output at 70 C (own row)
     - at most 1 mV
     - 0.030 mV
     - 2.58 mV
   * - Sigma of the signed dark output at -20 C (own row)
     - at most 1 mV
     - 0.031 mV
     - 2.56 mV
   * - Largest dark output of any sample at 70 C
     - at most 30 mV
     - 1.46 mV
     - 5.54 mV
   * - Largest dark output of any sample at -20 C
     - at most 30 mV
     - 0.39 mV
     - 6.71 mV
   * - Gain sigma at 70 C
     - at most 2%
     - 0.32%
     - 0.32%

Both columns come from the signoff runs of readout_os.toml and readout.toml (OTA and T-network
extracted). The passive sigmas are taken from the signed dark output (dark_v) that the passive
gain testbench prints for each sample of that run. The mismatch rows run at tt, as
in the passive configuration. ``signoff sim signoff/readout_os.toml gain --corner
ss_cold,ss_hot,ff_cold`` runs them at the other corners as well, where the sigma stays at or
under 0.039 mV at 70 C and 0.041 mV at -20 C (ff_cold). The largest offset-storing dark
output at 70 C is mostly the stage's own charge-injection pedestal, which every column shares.
The stage's amplifier stores its offset, so 24 mV put in series with its non-inverting input
moves the 20 pA output by 0.08 mV or less. The planted fault that closes tr half a clock before
az opens shorts Cf2 to vcm and moves the output by 23.9 to 26.6 mV, so that row catches it. The
passive channel has no such row, because its followers' offsets pass straight to outs - outr.

Sequencer
---------

The sequencer (``rtl/sequencer.sv``) runs on vddd from a 1 MHz clock and drives the switch
inputs of the channel through its level shifters. High closes a switch. The passive channel uses
rst, gain, sr and ss, and the offset-storing variant (``cells/channel_os.spice``) uses rst, gain,
ss, az, tr, cap and int, with hold driven from ss.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 1 MHz clock. Every edge of rst, gain, sr, ss and valid follows a rising edge. The falling
       edges move tr, int and cap, and close az.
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
   * - az, tr, cap, int
     - output
     - Switch drives of the offset-storing stage, timed as in the table below. The RTL port of
       int is ``int_``, because int is a SystemVerilog keyword.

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
cycles.

The offset-storing stage's switches move on the edges below. az is open from the reset sample to
half a clock after the read, and tr and int are closed only inside that window, so each of them
is separated from az by half a clock (500 ns) on both sides, against the 50 ns that the stage
needs. The falling-edge outputs come from flip-flops on the inverted clock, and az and tr are
each the AND of a rising-edge and a falling-edge flip-flop, which never change on the same edge.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Edge
     - az
     - tr
     - cap
     - int
   * - In reset, idle, gain release and settle
     - 1
     - 0
     - 1
     - 0
   * - Rising edge that opens sr (start of integration)
     - 0
     - 0
     - 1
     - 0
   * - Falling edge half a clock later
     - 0
     - 1
     - 0
     - 1
   * - Rising edge that closes ss (end of the read)
     - 0
     - 0
     - 0
     - 0
   * - Falling edge half a clock later
     - 1
     - 0
     - 1
     - 0

Asserting rst_n closes az and cap and opens tr and int at once, with no dead time, so a frame
that rst_n interrupts must be discarded. A high-gain frame lasts 72 us and a low-gain frame 36 us (frame_high_gain_us row, from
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
     - 0.861
     - 5.80
     - 9.27
     - 4.32
     - 1.229
     - 1.439
   * - ss_hot
     - 1.116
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
     - 0.852
     - 5.87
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
release give at least 4.48 tau and leave at most 1.1% of the reset charge on pd (``signoff sim
benches/design.toml settling --schematic`` at the four corners and ``benches/crossings.toml
settling --schematic`` at the crossings). Four cycles
would give 3.6 tau there. The sr cap is lowest at ff_hot_low (1.53 V), 0.26 V above that corner's
reset sample.

A settle count of 45 put the 20 pA signal sample at 1.614 V at ff_cold and 1.610 V at
ss_bcs_cold, above the window, so the default is 40, which leaves 3.3 to 4.5 high-gain tau at the
reset sample. The output per cycle at n_int 10 and 40 then lies within 1.40% of that at 20 cycles
at every corner on the schematic (nint_proportional row, at most 2%, from ``benches/nint.spice``),
within 1.48% with the cores extracted (``signoff run signoff/readout.toml``), and within 1.49% at
the crossings, extracted (sf_cold_shifter, ``make crossings``). With 45 cycles it read 1.47% on the
schematic. The settling left at the reset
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
     - 74.7 x 48.6 um
     - Input pair in two rows of twelve 12.5 um fingers, common centroid, a dummy at each row end,
       with its two cascodes (w 10 um, l 1 um, gate on vss) between the rows, all in one n-well
       on tail. Folding sinks (w 15 um, l 16 um), NMOS cascodes, PMOS mirror and PMOS cascodes
       each in two rows D A B D over D B A D, with end dummies and drains shared alike.
   * - T-network
     - 34.8 x 42.9 um
     - 11 x 11 core of 1.15 um MIM units (Cf 10, C2 10, C1 101) in a ring of vss dummies 3.28 um
       out, Cf and C2 in rows centred on the array, reset and gain switches with half-size dummies
       at the south edge

In the extracted OTA (``signoff extract signoff/ota.toml ota``), fold1 and fold2 each carry
5.70 um2 of drain diffusion and top1 and top2 6.08 um2 each, equal because the drains are shared
alike. Its wiring adds 15.25 and 14.97 fF on fold1 and fold2, 7.92 and 8.23 fF on top1 and
top2, 22.87 and 22.70 fF on pair1 and pair2, and 9.16 fF on out, and the netlist has no element
from inn to out. inn leaves at the north-west corner and out on the north edge, 45.9 um apart,
with a vss wall on Metal3 and Metal4 between them.

Each core also has a sign-off configuration of its own, which runs the kit's DRC deck, LVS and
its rows with only that core extracted.

.. list-table::
   :header-rows: 1
   :widths: 24 40 18 18

   * - Configuration
     - Row
     - Limit
     - Extracted
   * - signoff/ota.toml
     - Reset-phase phase margin
     - at least 60 deg
     - 67.9 to 68.7 deg (worst ff_cold)
   * - signoff/tnetwork.toml
     - CDS output, 20 pA, high gain
     - at least 120 mV
     - 191.4 to 226.5 mV (worst ss_cold)
   * - signoff/tnetwork.toml
     - Direct in-to-out capacitance
     - at most 0.1 fF
     - 0.0528 fF

The drawn cores take 3,631.9 um2 (OTA) and 1,491.8 um2 (T-network) by the area figures of
those runs, 5,124 um2 together. The CDS, the followers, the bias and the level shifters are not
drawn yet, and their MIM plates, the 1.3 pF Cl among them, add to that. The sequencer's core is
80 x 80 um (4,082.4 um2 of cells, from the flow bench of ``signoff run signoff/readout.toml``),
and one sequencer can drive the switches of many columns.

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
0.011 mV in the dark and 0.011% at 20 pA, against bounds of 0.05 mV and 0.1%. These
convergence figures were made with the previous OTA and the 0.8 pF load, and ``make
convergence`` was not re-run on the present core. Figures in mV from its last run (40 s):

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
(build/signoff/readout/spec/values.csv), with the OTA and the T-network extracted and the other
blocks as schematics. signoff labels these rows "on the schematic" because those other blocks are
schematics. The schematic figures come from ``signoff sim signoff/readout.toml frame signal
linearity dark gain stability nint --schematic -j 2 --out build/schematic_run``, with every block
as its schematic, run before the sequencer gained its four outputs for the offset-storing
stage. That change left every typical figure as it was but moved the extracted mismatch samples
(worst dark 4.8 to 5.5 mV at 70 C, 4.6 to 6.7 mV at -20 C), likely through new mismatch draws
for the column deck's four added buffers, which was not checked. The schematic mismatch figures
were not re-run. SNR and read noise are estimates. The model column is the channel model under
the real sequencer, with its parameters taken from block simulations of the extracted cores at
that corner, from the model and model_dark benches of the same sign-off run. Every transient runs
with the MIM series resistors at 10 Ohm (see `Accurate transients`_).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Model row (at most 5%, or 1 mV in the dark), model minus transistors
     - tt, ss_cold, ss_hot, ff_cold
   * - 20 pA, high gain (the specification's row)
     - +0.74%, +0.58%, +0.68%, +0.83%
   * - 5 pA, high gain
     - +1.13%, +0.70%, +1.03%, +1.63%
   * - 20 pA, n_int 10
     - +0.65%, +0.45%, +0.54%, +0.86%
   * - 20 pA, n_int 40
     - +0.75%, +0.59%, +0.74%, +0.78%
   * - Dark, high gain, at 70 C
     - +0.26, +0.21, +0.21, +0.46 mV

The model reads 0.6 to 0.8% high at 20 pA at every corner. In millivolts the error grows with the
integrated charge, so it is a gain error whose cause has not been found (doc/failures.rst). Its
pedestals are tables over five levels, its A0 a table over the output level, and it carries the
sr kick. The dark row at ss_cold runs at 70 C, where that corner is ss_hot, so the two read the
same.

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
     - 229.5
     - 207.5
     - 209.0
   * -
     - ss_cold
     - 210.3
     - 191.5
     - 192.5
   * -
     - ss_hot
     - 210.3
     - 191.9
     - 193.1
   * -
     - ff_cold
     - 253.1
     - 226.5
     - 228.3
   * - CDS output, 20 pA, high gain, signal testbench (at least 120 mV)
     - tt
     - 229.5
     - 207.5
     -
   * -
     - ss_cold
     - 210.2
     - 191.4
     -
   * -
     - ss_hot
     - 210.3
     - 191.9
     -
   * -
     - ff_cold
     - 253.2
     - 226.5
     -
   * - SNR at 20 pA, Poisson shot noise, estimate (at least 15, stretch 22)
     - tt
     - 38.5
     - 37.8
     -
   * -
     - ss_cold
     - 39.3
     - 38.6
     -
   * -
     - ss_hot
     - 37.8
     - 37.1
     -
   * -
     - ff_cold
     - 39.4
     - 38.7
     -
   * - Read noise without shot noise, estimate, mV rms (stretch: at most 5)
     - tt
     - 3.80
     - 3.59
     -
   * -
     - ss_cold
     - 3.31
     - 3.14
     -
   * -
     - ss_hot
     - 3.63
     - 3.46
     -
   * -
     - ff_cold
     - 3.94
     - 3.69
     -
   * - Read noise in electrons, estimate
     - tt
     - 
     - 43.2
     -
   * -
     - ss_cold
     - 
     - 41.0
     -
   * -
     - ss_hot
     - 
     - 45.0
     -
   * -
     - ff_cold
     - 
     - 40.7
     -
   * - Conversion gain, uV/e, from the signal testbench
     - tt
     - 
     - 83.1
     -
   * -
     - ss_cold
     - 
     - 76.7
     -
   * -
     - ss_hot
     - 
     - 76.8
     -
   * -
     - ff_cold
     - 
     - 90.7
     -
   * - Low-gain INL, 20 to 300 pA, % FS (at most 1)
     - tt
     - 0.009
     - 0.008
     -
   * -
     - ss_cold
     - 0.008
     - 0.008
     -
   * -
     - ss_hot
     - 0.008
     - 0.008
     -
   * -
     - ff_cold
     - 0.010
     - 0.009
     -
   * - Dark CDS output at 70 C, magnitude, mV (at most 30)
     - tt
     - 1.8
     - 1.4
     - 1.8
   * -
     - ss_hot
     - 1.2
     - 0.8
     - 1.0
   * -
     - ff_cold
     - 2.2
     - 1.8
     - 2.3
   * - Dark CDS output at -20 C, magnitude, mV (own row, at most 5)
     - tt
     - 0.35
     - 0.21
     -
   * -
     - ss_cold
     - 0.85
     - 1.09
     -
   * -
     - ff_cold
     - 0.89
     - 0.81
     -
   * - Gain sigma/mean, 20 mismatch samples at 70 C (at most 2%)
     - tt
     - 0.30%
     - 0.32%
     -
   * - Dark output under mismatch, worst of 20 samples at 70 C, mV (at most 30)
     - tt
     - 6.9
     - 5.5
     -
   * - Dark output under mismatch, worst of 20 samples at -20 C, mV (own row, at most 30)
     - tt
     - 5.5
     - 6.7
     -
   * - Reset-phase phase margin, deg (at least 60)
     - tt
     - 69.1
     - 69.0
     -
   * -
     - ss_cold
     - 69.2
     - 69.1
     -
   * -
     - ss_hot
     - 69.1
     - 69.0
     -
   * -
     - ff_cold
     - 68.3
     - 68.3
     -
   * - Overloaded high-gain frame at 200 pA, mV (at least 250)
     - tt
     - 846
     - 847
     -
   * -
     - ss_cold
     - 327
     - 328
     -
   * -
     - ss_hot
     - 499
     - 500
     -
   * -
     - ff_cold
     - 1206
     - 1207
     -
   * - Held reset sample change over 20 us, mV (at most 1)
     - ff_cold, 70 C
     - 0.001
     - 0.001
     -

The electron and conversion gain rows are not rows of the run. They are worked out from its
cds_high_gain and read_noise rows in the way ``readout/signal.py`` does it, with 20 pA over 20 us
taken as 2,497 electrons.

The dark rows at 70 C run at tt, ss_hot and ff_cold, and those at -20 C at tt, ss_cold and
ff_cold, since ss_cold moved to 70 C is ss_hot and the other way round. The mismatch rows run at
tt. In high gain the schematic column reads about 10% above the extracted one (229.5 against
207.5 mV at tt). Nearly all of it is the drawn T-network, whose Cfb is 1.97 fF against 1.78 fF on
the schematic (coupling bench of ``signoff run signoff/tnetwork.toml``, on the unchanged
T-network). The OTA's layout does not move the gain. With the T-network extracted in both runs,
the 20 pA output at tt is 208.132 mV with the OTA as its schematic (``signoff sim
signoff/tnetwork.toml signal --corner tt``) and 208.127 mV with the OTA extracted (``signoff sim
signoff/readout.toml signal --corner tt``), a difference of -0.002%. That comparison includes the
pre_layout setting, which is 0 for every MOS of the extraction and the kit's default in the
schematic. Compare a schematic figure only with another schematic figure. The extracted figures
are the signed-off ones.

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
     - 68.1
     - 68.1
     - at most 75
   * - ss_cold (3.0 V, -20 C)
     - 62.4
     - 62.4
     -
   * - ss_hot (3.0 V, 70 C)
     - 60.7
     - 60.7
     -
   * - ff_cold (3.6 V, -20 C)
     - 76.1
     - 76.1
     -

At 3.6 V the column takes 76.1 uW at ff_cold (extracted), the most of the four sign-off corners.
The power at the crossing corners is given in doc/crossings.rst.

Crossing corners
~~~~~~~~~~~~~~~~

Thirteen corners that cross the locked ones (slow transistors against fast passives, fast and
hot at low supply, vdd 3.6 V with vddd 1.08 V, and others) were run once with ``make crossings``,
OTA and T-network extracted (doc/crossings.rst), with the signal, linearity, dark and gain
(20 mismatch samples) testbenches as well as the block testbenches. No block failed and every
binding row holds there, and the read noise stays under the 5 mV stretch target at every one,
worst at ss_bcs_hot (4.14 mV, SNR 36.9). The smallest phase margin is 67.2 degrees at ss_bcs_hot
and the smallest overload output 324.7 mV at ss_bcs_cold. The high-gain CDS output under the
sequencer spans 191.5 to 226.9 mV, the dark output stays under 1.78 mV and the worst dark under
mismatch under 6.41 mV. At vdd 3.6 V the crossings take 73.9 to 75.9 uW, against 76.1 uW at
ff_cold.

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
     - 263, 4,082.4 um2 in an 80 x 80 um core
   * - Setup and hold slack at the slow corner (1.08 V, 125 C), 1 MHz, 5% derate
     - 497.19 ns and 0.309 ns
   * - Setup and hold slack at the fast corner (1.32 V, -40 C), 1 MHz, 5% derate
     - 497.54 ns and 0.106 ns
   * - Setup slack on a 10 ns clock, slow and fast
     - 2.19 ns and 2.54 ns
   * - Gate-level failures, clean and split release of rst_n
     - 0
   * - Routing, DRC, antenna and limit violations
     - 0

rst_n reaches only the two synchroniser flops, over one net. The gate-level simulation has zero
delay, because Icarus ignores the specify blocks of the kit's cell models, so the reset tree's
skew is modelled by holding each reset net over an edge. The timing uses the platform's one
nominal RC extraction, which is about 11% off the minimum and maximum RC that a sign-off
extraction would use.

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

These records are too long for sign-off, so they come from the channel model, written by
``python3 -m readout.model_records transfer`` and ``n_int`` with the parameters that a model
bench took at tt (``make model-records`` does the same from its own model bench runs) and drawn
by ``make plots``. They were made before the present OTA, the 1.3 pF load and the present gain
release and settle counts, and they have not been remade since. The two figures and the model
figures quoted beside them are therefore those of the previous core. The transistor and model
row figures in this section come from the present ``signoff run signoff/readout.toml``.

.. figure:: transfer.png
   :width: 100%

   CDS output against photocurrent over 20 us in both gains, channel model at tt on the previous
   core (build/model/transfer.csv).

In the model records, the output in high gain rises by about 10.2 mV/pA and stays linear up to
65 pA (663 mV). It reaches 772 mV at 70 pA and stays at 845 mV from 75 to 200 pA, because the
reset sample is capped near 1.65 V while the signal sample rises further. An overloaded pixel
therefore never reads as dark. On the present core the frame testbench gives 847 mV at 200 pA at
tt, extracted (overload row). In low gain the model records give 17.5 mV at 20 pA and 249.1 mV at
300 pA. A dark frame reads 0.8 mV in high gain and 1.0 mV in low gain in the model records.

.. figure:: n_int.png
   :width: 100%

   CDS output against n_int at 5 pA and in the dark, high gain, channel model at tt on the
   previous core (build/model/n_int.csv). At 5 pA the CTIA output stays within its window at 255
   cycles.

The output is close to proportional to n_int, but not exactly. In the model records, with the
dark frame taken off, the output per cycle at 5 pA is 2.1% above that of 20 cycles at 10 cycles,
1.4% below it at 40 cycles and 2.4% below it at 255 cycles. The loop lag tau = CL/(beta gm)
falls when sr takes Cr off the load, and the ramp recovers that part of its lag during the
integration, which adds a nearly fixed share of a microsecond to every frame, so a short
integration reads slightly high. The transistors show the same, and the nint_proportional row of
the sign-off run gives 0.89 to 1.48% (extracted, largest at ff_cold). The model rows compare model
and transistors at n_int 10 and 40 directly (+0.45 to +0.86% and +0.59 to +0.78%, signed, model
minus transistors).

Over the corners the model's high-gain output at 20 pA on the present core is 192.5 to 228.3 mV
(model column of the results above). It follows Cfb, which the model bench takes as 2.12 fF at
ss_cold with wcs passives and 1.79 fF at ff_cold with bcs.
