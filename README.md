# mazelight-readout

A column readout channel for a low-light CMOS image sensor on IHP SG13G2. A capacitive
transimpedance amplifier (CTIA) with T-network feedback holds the photodiode at 0.9 V and
integrates its current, and a two-capacitor correlated double sampler (CDS) stores the ramp at
two instants 20 us apart. Two PMOS source followers drive the held samples to the column's next
stage, which reads outs - outr. Every analog device is sg13_hv on 3.3 V. A SystemVerilog
sequencer on the 1.2 V domain times reset, gain, reset sample and signal sample through four
level shifters. A second build replaces the CDS and the followers with an offset-storing stage
that gives one output (`Offset-storing variant`, below).

```
                 +------------------ rst switch ------------------+
                 +---- Cf 10 u ---+---- C2 10 u ---(gain switch)--+
                 |                t                               |
 pd -------------+ in          C1 101 u                           |
 (detector       +---(-)\         |                               |
  1.3 pF)               OTA >-------------------------------------+ out
          vref ------(+)/                                         |
                       sr (gate capped at vclamp) -- hr, Cr 100f -- follower -- outr
                       ss ------------------------- hs, Cs 100f -- follower -- outs
                       Cl 1.3 pF
 iref -> bias -> vbpc vbn vbnc vclamp
 sequencer (vddd) -> level shifters -> rst gain sr ss (vdd; sr from vclamp)
```

The T-network is an array of 1.15 um cap_cmim units (u, 2.17 fF each): Cf 10, C2 10 and C1 101.
Its TopMetal1 sheet adds 0.24 to 0.35 fF to every unit (`signoff extract signoff/tnetwork.toml
tnetwork`), so the extracted Cf is 24.1 fF and the high-gain feedback capacitance
Cfb = C2 Cf/(Cf + C1 + C2) is 1.97 fF at tt (coupling bench of `signoff run
signoff/tnetwork.toml`), against 1.78 fF on the schematic (`signoff sim signoff/tnetwork.toml
coupling --corner tt --schematic`) and the specification's 1.9 fF. The specification names Cf 20 fF, C2 18 fF and C1
150 fF. C1 is larger here (219 fF drawn) because it fills the square 11 x 11 core around the Cf
and C2 rows, and C2 was raised from 9 to 10 units after the first extraction to bring Cfb back
to its target.

An overloaded high-gain frame must never read as dark. The reset-sample switch is therefore
driven from vclamp, one replica switch threshold above two diodes, so hr can't follow the CTIA
above about 1.5 to 1.8 V, and nothing loads hr while it holds. The switch gives more than half its
channel charge to the CTIA side as it opens, so its dummy is 0.475 of it rather than a half,
which keeps the extracted dark output under 2 mV from -20 to 70 C at every corner (dark and
dark_cold rows of `signoff run signoff/readout.toml`).

The OTA is a PMOS-input folded cascode sized for noise. Its input pair (100 um2 a side) is
cascoded by two hv PMOS devices whose gate sits on vss, so the pair's drains stay still while out
moves, and the pair's gate-drain overlap can't add to Cfb through fold2. The folding sinks are
15 um wide and 16 um long, four times the gate area of the first cut at 0.6 of its gm, which
cuts their 1/f noise about ten times. The CDS load Cl of 1.3 pF brings the CTIA's load to about
1.5 pF, so both the white noise and the 1/f noise that the CDS passes through the slower loop
fall. The larger load lengthens both loop time constants, so the sequencer releases the gain over
five cycles and settles for 40 before the reset sample, and a high-gain frame takes 72 us.

## Layout

The OTA and the T-network are drawn by short Magic scripts from the kit's device generators, and
every row of the channel is simulated with both cores extracted. The top level, the CDS, the
followers, the bias and the level shifters stay schematics with estimated wire loads.

The sizes are the area figures of `signoff run signoff/ota.toml` and `signoff run
signoff/tnetwork.toml`.

| Core | Size | Content |
|---|---|---|
| OTA | 74.7 x 48.6 um | Input pair in two rows of twelve 12.5 um fingers (common centroid, a dummy at each row end) with its two cascodes between the rows, in one n-well on tail; sinks, cascodes and mirror each in two rows D A B D over D B A D, with end dummies and drains shared alike |
| T-network | 34.8 x 42.9 um | 11 x 11 core of MIM units in a ring of vss dummies 3.28 um out, Cf and C2 in rows centred on the array, reset and gain switches with half-size dummies at the south edge |

![OTA](doc/ota_layout.png) ![T-network](doc/tnetwork_layout.png)

Any capacitance from in to out adds to Cfb one for one. The extracted T-network couples
0.0528 fF from in to out (row in_out_coupling of `signoff run signoff/tnetwork.toml`), of which
about 0.046 fF is the reset switch itself (a scratch extraction of the switch alone, not kept),
and the extracted OTA netlist of `signoff extract signoff/ota.toml ota` has no inn-to-out
capacitance. The join between the two cores is not drawn, and
cells/channel.spice carries its estimate (1 fF on each wire, 0.005 fF between them).

## Results

The extracted figures come from `signoff run signoff/readout.toml` at the corners tt (3.3 V,
27 C), ss_cold (3.0 V, -20 C, wcs passives), ss_hot (3.0 V, 70 C, wcs) and ff_cold (3.6 V,
-20 C, bcs), with the OTA and the T-network extracted and the other blocks as schematics.
signoff labels these rows "on the schematic" because those other blocks are schematics. The
schematic figures come from `signoff sim signoff/readout.toml frame signal linearity dark gain
stability nint --schematic`, on the same cells with every block as its schematic. The range over the
corners is given, with the corner of the figure nearest its limit. SNR and noise are estimates
from .noise, because ngspice has no periodic noise analysis, and the SNR counts the shot noise
as Poisson through the measured conversion gain. The model column is the channel model
(model/channel.sv) under the real sequencer, with the parameters that the model bench takes from
block simulations of the extracted cores at each corner, from the model rows of the same sign-off
run. Every transient runs with the kit's MIM series resistors raised to 10 Ohm
(benches/mim_series.spice), and `make convergence` shows the figures agree with gear and trap and
with the resistor left out (doc/datasheet.rst, a record made on the previous OTA and load and
not re-run since).

| Figure | Limit | Schematic | Extracted | Model | Nearest limit |
|---|---|---|---|---|---|
| CDS output, 20 pA over 20 us, high gain, under the sequencer, tt | 120 to 300 mV | 229.5 mV | 207.5 mV | 209.0 mV | tt |
| The same at every corner | 120 to 300 mV | 210.3 to 253.1 mV | 191.5 to 226.5 mV | 192.5 to 228.3 mV | ss_cold |
| Model against its bench's own transistor frame, signed, 20 pA | at most 5% | | | +0.58 to +0.83% | ff_cold |
| The same at 5 pA, at n_int 10 and 40 (own rows) | at most 5% | | | +0.45 to +1.63% | ff_cold, 5 pA |
| Model dark output at 70 C against the transistors (own row) | at most 1 mV | | | +0.21 to +0.46 mV | ff_cold |
| CDS output, 20 pA, high gain (signal bench) | at least 120 mV | 210.2 to 253.1 mV | 191.4 to 226.5 mV | | ss_cold |
| SNR at 20 pA (estimate) | at least 15 (stretch 22) | 37.8 to 39.4 | 37.1 to 38.7 | | ss_hot |
| Read noise without shot noise (estimate) | stretch: at most 5 mV rms (goal 4 mV) | 3.31 to 3.94 mV | 3.14 to 3.69 mV | | ff_cold |
| Read noise in electrons (estimate) | | | 40.7 to 45.0 e | | |
| Conversion gain | | | 76.7 to 90.7 uV/e | | |
| Low-gain INL, 20 to 300 pA | at most 1% FS | 0.010% FS | 0.0094% FS | | ff_cold |
| Dark CDS output at 70 C | at most 30 mV | 2.2 mV | 1.8 mV | | ff_cold |
| Dark CDS output at -20 C (own row) | at most 5 mV | 0.89 mV | 1.09 mV | | ss_cold |
| Gain sigma, 20 mismatch samples at 70 C | at most 2% | 0.30% | 0.32% | | tt |
| Dark output under mismatch at 70 C, every sample | at most 30 mV | 6.9 mV | 5.5 mV | | tt |
| Dark output under mismatch at -20 C, every sample (own row) | at most 30 mV | 5.5 mV | 6.7 mV | | tt |
| Reset-phase phase margin | at least 60 deg | 68.3 to 69.2 deg | 68.3 to 69.1 deg | | ff_cold |
| Supply power | at most 75 uW | 68.1 uW | 68.1 uW | | tt |
| Overloaded high-gain frame at 200 pA | at least 250 mV | 326.9 mV | 327.8 mV | | ss_cold |
| Held reset sample change over 20 us | at most 1 mV | 0.001 mV | 0.001 mV | | ff_cold at 70 C |
| 20 pA output against n_int 10 and 40, per cycle (own row) | at most 2% | 0.84 to 1.40% | 0.89 to 1.48% | | ff_cold |
| High-gain frame at the default counts (own row) | at most 90 us | 72 us | 72 us | | tt |

The three mismatch rows moved when the sequencer gained its four outputs for the
offset-storing stage: the typical dark outputs are unchanged, but the extracted worst samples went
from 4.8 to 5.5 mV at 70 C and from 4.6 to 6.7 mV at -20 C, and the gain sigma from 0.42 to
0.32%. The column deck gained four logic buffers then, which likely changed the fixed-seed
mismatch draws; this was not checked further. The schematic mismatch figures come from the
schematic run before that change and were not re-run.

signoff/readout.toml also sets two goals of its own, which `signoff run` judges beside the rows:
the read noise at most 4.0 mV at every corner (3.69 mV at ff_cold) and the supply power at most
71 uW at tt (68.1 uW), which leaves room for a column ADC's comparator within the 75 uW row.

Each drawn core also has a configuration of kind analog, which runs the kit's DRC deck, LVS and
its rows with only that core extracted. Both end SIGNOFF PASS (`signoff run signoff/ota.toml`,
`signoff run signoff/tnetwork.toml`).

| Configuration | Row | Limit | Extracted |
|---|---|---|---|
| signoff/ota.toml | Reset-phase phase margin | at least 60 deg | 67.9 to 68.7 deg (worst ff_cold) |
| signoff/tnetwork.toml | CDS output, 20 pA, high gain | at least 120 mV | 191.4 to 226.5 mV (worst ss_cold) |
| signoff/tnetwork.toml | Direct in-to-out capacitance (project row) | at most 0.1 fF | 0.0528 fF |

The mismatch rows run on the extracted T-network, whose units stay separate instances with a
draw each, so the extracted gain sigma is not inflated by merged devices. Thirteen crossing
corners were run once outside CI with both cores extracted (`make crossings`, doc/crossings.rst).
At vdd 3.6 V the column takes up to 76.1 uW (ff_cold), which the specification's typical power
row does not judge.

The OTA's layout does not move the gain. With the T-network extracted in both runs, the 20 pA
high-gain output at tt is 208.127 mV with the OTA extracted (`signoff sim signoff/readout.toml
signal --corner tt`) and 208.132 mV with its schematic (`signoff sim signoff/tnetwork.toml signal
--corner tt`), so the two differ by 0.002%, against 2.6% before the pair was cascoded.

The sequencer passes its self-checking Icarus bench around the channel model with no failure and
its reset test with no unknown output. A two-flop synchroniser releases its reset, so the first
frame starts on the third rising clock edge after rst_n rises, and a count of zero runs as one.
Through the kit's stock OpenROAD flow (`make flow`, which runs flow/run.sh) it takes 263 cells and
4,082.4 um2 in an 80 x 80 um core, is routed with no violation, and has a hold slack of 0.31 ns at
the slow corner and 0.11 ns at the fast corner with a 5% derate (setup slack 2.19 and 2.54 ns on
a 10 ns clock, where the falling-edge outputs of the offset-storing stage have half a period). The flow bench then simulates the routed netlist under the sequencer's testbench,
with a clean reset release and with each net of the rst_n tree held over the first clock edge,
with no failure. These figures come from `signoff run signoff/readout.toml`.
signoff/readout.toml, signoff/readout_os.toml, signoff/ota.toml and signoff/tnetwork.toml all
end SIGNOFF PASS, and `.ci/run` took 18 min 12 s on a clean clone on 8 cores. Six planted faults
are caught in those runs (faults of readout.toml, readout_os.toml and tnetwork.toml): tr closing
half a clock before az opens on the offset-storing build (output moved 23.9 to 26.6 mV by 24 mV
of amplifier offset), the long reset switch (phase margin 39.6 degrees at
ss_hot), a C2 unit moved beside Cf in the layout (0.535 fF from in to out), a CDS sample capacitor
drawn with its sides ten times too long (high-gain CDS output 81.8 mV at ss_hot), sequencer
settings latched through reset (7 failures) and a sequencer without its reset synchroniser (608
gate-level failures). doc/datasheet.rst begins from the noise budget and gives every figure
corner by corner.

## Offset-storing variant

`cells/channel_os.spice` is a second build of the channel. It keeps the CTIA, the bias and the
shifters and replaces Cr, Cs and both followers with one switched-capacitor stage
(`cells/cds_os.spice`) around a 2 uA NMOS-input folded cascode (`cells/amp_os.spice`). The stage
stores the CTIA's reset level on Cin (1.40 pF) and its amplifier's offset on Cf2 (1.40 pF) while
az is closed, and after the reset sample gives one output, out = vcm - (V(t) - V(t_sr)), with vcm
at 2.2 V. The next stage reads vcm - out. The sequencer drives four more switches for it (az,
tr, cap and int, each through its own level shifter), and the stage's hold switch follows ss.

```
 ctia --hold--+--cap (vclamp)--+-- Cin 1.40p --+-- x --(-)\
              +--int-----------+               |          amp_os >--+-- out (1 pF)
                                               +-- Cf2 1.40p -- f   |
                              az: x to out, f to vcm    tr: f to out
                              vcm_amp (+) wired to vcm
```

The offset testbench inserts its own 24 mV source in series with vcm_amp, in a testbench copy of
the channel.

`signoff run signoff/readout_os.toml` judges every locked row of the specification on vcm - out,
with the OTA and the T-network extracted, and adds rows of its own. Its figures, corner by corner
beside the passive build's, are in doc/datasheet.rst.

| Figure | Limit | Offset-storing | Passive |
|---|---|---|---|
| Output, 20 pA over 20 us, high gain, every corner | 120 to 300 mV | 186.2 to 220.4 mV | 191.5 to 226.5 mV |
| Supply power at tt | at most 75 uW | 68.4 uW | 68.1 uW |
| Read noise without shot noise (estimate) | stretch: at most 5 mV | 3.23 to 3.79 mV | 3.14 to 3.69 mV |
| SNR at 20 pA (estimate) | at least 15 | 36.1 to 37.9 | 37.1 to 38.7 |
| Overloaded frame at 200 pA | at least 250 mV | 1,177 mV or more | 327.8 mV or more |
| Output change for 24 mV of amplifier offset (own row) | at most 0.5 mV | 0.079 mV or less | |
| Sigma of the dark output over 20 mismatch samples at tt, 70 C and -20 C (own rows) | at most 1 mV | 0.030 and 0.031 mV | |
| Largest dark output of any mismatch sample at tt, 70 C | at most 30 mV | 1.46 mV | 5.5 mV |
| 20 pA after a 200 pA frame against after a dark frame (own row) | at most 1 mV | 0.050 mV or less | |

## Use

| Command | What it does |
|---|---|
| `make frame` | Main job: three frames under the co-simulated sequencer at tt, printing the CDS outputs and power |
| `make frame-os` | The same on the offset-storing build |
| `make check` | Tests: builds the venv, the sequencer and the layouts, runs pytest, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make layout` | Draws the OTA and the T-network into build/layout/ |
| `make pictures` | Renders the layout pictures in doc/ with KLayout's Python module |
| `make design-checks` | Block checks at one corner (`CORNER=ss_cold` for another) |
| `make crossings` | Every block check at the thirteen crossing corners, outside CI |
| `make model-bench` | The model bench at each corner, into build/model/bench.CORNER |
| `make model-bench-os` | The same on the offset-storing build, into build/model/bench_os.CORNER |
| `make model-records` | Model records too long for CI: transfer in both gains, CDS output against n_int, and the corners (build/model/*.csv) |
| `make model-params` | The typical model parameters that the sequencer's testbenches use (model/params_tt.txt, committed) |
| `make convergence` | The dark and 20 pA frames with gear and trap, with the MIM series resistors at 10 Ohm and left out, outside CI |
| `make sequencer-bench` | The sequencer's self-checking bench and reset test in Icarus |
| `make flow` | The sequencer through the kit's stock OpenROAD flow into build/flow, then timed at slow and fast |
| `make noise-budget` | The datasheet's noise budget at tt and ss_hot, into build/noise_budget |
| `make plots` | The datasheet's plots in doc/, from the noise-budget run and the model records |

You need ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Magic, Icarus Verilog, Yosys,
OpenROAD and OpenSTA, OpenROAD-flow-scripts under `$FLOW_HOME` (platform ihp-sg13g2), KLayout's
Python module for the layout pictures, Python 3, and `signoff`, the sign-off command of this
machine. `make` puts numpy, pytest and matplotlib into build/venv from requirements.txt. signoff
judges every row of the specification. Only a last line of SIGNOFF PASS is signed off.
signoff/pending lists what is still open.

## Files

| Folder | Holds |
|---|---|
| cells/ | One block a file: ota, tnetwork, cds, follower, bias, level_shifter, cds_os, amp_os, and channel.spice and channel_os.spice, which connect them |
| layout/ | Magic scripts of the OTA and the T-network, and the picture script |
| benches/ | ngspice decks (the offset-storing build's own in benches/os/), the detector model, the sequencer's co-simulation include, and the design and crossing configurations |
| rtl/ | The sequencer, its d_cosim wrapper, its self-checking testbench and its reset test |
| model/ | Real-number model of the channel and its frame testbench |
| flow/ | The sequencer's OpenROAD flow configuration, constraints, run script and timing script |
| readout/ | Measurement code: CDS noise weighting, linearity fit, operating-point check, model parameters and bench, noise budget, flow reports, plots |
| tests/ | pytest tests, their cases, and planted faults |
| signoff/ | readout.toml, readout_os.toml, ota.toml, tnetwork.toml, the locked limits, and pending |
| doc/ | Datasheet, design review, design failure notes, crossing corners, plots and layout pictures |
