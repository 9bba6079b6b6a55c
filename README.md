# mazelight-readout

A column readout channel for a low-light CMOS image sensor on IHP SG13G2. A capacitive
transimpedance amplifier (CTIA) with T-network feedback (Cf 20 fF, C2 18 fF, C1 150 fF, so
Cfb is about 2 fF) holds the photodiode at 0.9 V and integrates its current, and a two-capacitor
correlated double sampler (CDS) stores the ramp at two instants 20 us apart. Two PMOS source
followers drive the held samples to the column's next stage, which reads outs - outr. Every
analog device is sg13_hv on 3.3 V. A SystemVerilog sequencer on the 1.2 V domain times reset,
gain, reset sample and signal sample through four level shifters.

```
                 +------------------ rst switch ------------------+
                 +---- Cf 20f ----+---- C2 18f ----(gain switch)--+
                 |                t                               |
 pd -------------+ in          C1 150f                            |
 (detector       +---(-)\         |                               |
  1.3 pF)               OTA >-------------------------------------+ out
          vref ------(+)/                                         |
                       sr (gate capped at vclamp) -- hr, Cr 100f -- follower -- outr
                       ss ------------------------- hs, Cs 100f -- follower -- outs
                       Cl 0.8 pF
 iref -> bias -> vbpc vbn vbnc vclamp
 sequencer (vddd) -> level shifters -> rst gain sr ss (vdd; sr from vclamp)
```

An overloaded high-gain frame must never read as dark. The reset-sample switch is therefore
driven from vclamp, one replica switch threshold above two diodes, so hr can't follow the CTIA
above about 1.5 to 1.8 V, and nothing loads hr while it holds.

## Results

All figures come from the schematic (transistor netlists with estimated wire loads; no block is
drawn yet), from the run `signoff run signoff/readout.toml` at the corners tt (3.3 V, 27 C),
ss_cold (3.0 V, -20 C, wcs passives), ss_hot (3.0 V, 70 C, wcs) and ff_cold (3.6 V, -20 C, bcs).
The worst value over the corners is given. SNR and noise are estimates from .noise, because
ngspice has no periodic noise analysis.

| Figure | Limit | Result | Where |
|---|---|---|---|
| CDS output, 20 pA over 20 us, high gain, under the sequencer | 120 to 300 mV | 193.1 mV at tt, 173.7 mV worst | ss_cold |
| CDS output, 20 pA, high gain (signal bench) | at least 120 mV | 173.7 mV | ss_cold |
| SNR at 20 pA (estimate) | at least 15 (stretch 22) | 29.6 | ss_hot |
| Read noise without shot noise (estimate) | stretch: at most 5 mV rms | 5.22 mV rms, missed | tt |
| Low-gain INL, 20 to 300 pA | at most 1% FS | 0.013% FS | ff_cold |
| Dark CDS output at 70 C | at most 30 mV | 3.9 mV | ss_hot |
| Gain sigma, 20 mismatch samples at 70 C | at most 2% | 0.46% | tt |
| Dark output under mismatch, every sample | at most 30 mV | 5.8 mV | tt, 70 C |
| Reset-phase phase margin | at least 60 deg | 68.6 deg | ff_cold |
| Supply power | at most 75 uW | 71.7 uW | tt |
| Overloaded high-gain frame at 200 pA | at least 250 mV | 327.5 mV | ss_cold |
| Held reset sample change over 20 us | at most 1 mV | 0.003 mV | ff_cold at 70 C |

The model, the sequencer's self-checking bench and the OpenROAD flow are not built yet, so those
rows stand in signoff/pending with every other open item. The whole sign-off run took 48 s on
8 cores, and `.ci/run` on a clean clone 64 to 70 s in three runs, package installs included. One 64 us high-gain
frame takes 4.3 s of CPU on one core (the dark bench deck at tt, run alone).

## Use

| Command | What it does |
|---|---|
| `make frame` | Main job: three frames under the co-simulated sequencer at tt, printing the CDS outputs and power |
| `make check` | Tests: pytest, then `signoff run` on every configuration in signoff/, then signoff/pending |
| `make design-checks` | Block checks at one corner (`CORNER=ss_cold` for another) |

You need ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog, Python 3 with
numpy and pytest, and `signoff`, the sign-off command of this machine. signoff judges every row
of the specification. Only a last line of SIGNOFF PASS is signed off; today it ends SIGNOFF
OPEN, because the items in signoff/pending are still open.

## Files

| Folder | Holds |
|---|---|
| cells/ | One block a file: ota, tnetwork, cds, follower, bias, level_shifter, and channel.spice, which connects them |
| benches/ | ngspice decks, the detector model, the sequencer's co-simulation include |
| rtl/ | The sequencer and its d_cosim wrapper |
| readout/ | Measurement code: CDS noise weighting, linearity fit, operating-point check |
| tests/ | pytest tests, their cases, and planted faults |
| signoff/ | readout.toml, the locked limits, and pending |
| doc/ | Design review and design failure notes |
