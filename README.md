# Trimmed second-order delta-sigma modulator

A fully differential, second-order, 1-bit switched-capacitor delta-sigma
modulator for on-die voltage and temperature telemetry. It is a hard macro on
IHP SG13G2 (sg13_lv transistors, cap_cmim capacitors, rppd resistors) and runs
from one supply of 1.08 to 1.32 V over 0 to 105 C. The clock (2.56 MHz) and
the reference (VREFP − VREFN = 0.6 V differential full scale) come from
outside. The bitstream BS averages to the differential input, and in-band
SNDR is taken over 20 kHz (OSR 64).

The first integrator's OTA is pseudo-differential: its tail-less NMOS input
pair drives the first-stage outputs directly, a half-size replica pair senses
the input common-mode current, and PMOS sinks on that common-mode-only node
subtract it from both outputs. A common-source Miller stage and a
current-compared output CMFB follow. A 6-bit current DAC, whose unit current
is copied from the same common-mode node, trims the offset at the first-stage
outputs.

```
            CLK      RSTI  CAL            TRIM[5:0]
             |         |    |                 |
        +----v---------v----v---+             |
        |      nonoverlap       |  p1 p2 p1e p2e, dac phases, reset, cal
        +--+--------------+-----+
           |              |                   |
 VIP ---+--v--------------|---------+   +-----v----+
        | integrator1     |         |   | trimdac  |
 VIN ---+  Cs1 1 pF, Ci1 4 pF, Cg   +---+ into ota1|
        |  ota1 (CMFF, Miller)      |   +----------+
        +------------+--------------+
                     | x1                     +---------+
        +------------v--------------+   x2    |compara- |
        | integrator2               +-------->|tor      +---> BS
        |  Cs2a 0.4, Cs2b 0.2,      |         |StrongARM|
        |  Ci2 0.8 pF, ota2         |<--+     +----+----+
        +---------------------------+   |          | y
             ^            ^             +-- x2 to Cg (integrator1)
        VREFP VREFN VCM   bias: VCMI1, VCMI2, 5 uA lines
```

## Results

Every figure below comes from the transistor schematic (no block is drawn
yet) in ngspice, from the `signoff run signoff/modulator.toml` of a `.ci/run`
on a clean clone of this tree (its `build/signoff/modulator/spec/table.md`
and the run logs). No figure here comes from the model or from an extracted
layout: the model and the OTA1 layout are not built yet.

Whole modulator, trimmed by the DC rule (code 100000 found at every corner),
256 clocks after 32 settling clocks:

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Ones-density error at +25% of full scale (mod_dc25) | within +-2 %FS | 0.00 | -0.78 | -0.78 | 0.00 |
| Ones-density error at -50% of full scale (mod_dcm50) | within +-2 %FS | 0.78 | | | |
| Supply power while converting (mod_dc25) | at most 500 uW at tt | 282 | 221 | 261 | 397 |

One count in 256 is 0.78 %FS.

First OTA (rows with samples give the range over 16 fixed-seed mismatch
samples, or the worst sample):

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| DC gain (ota1_ac) | at least 60 dB | 68.6 | 67.0 | 65.3 | 67.8 |
| Unity-gain frequency into its load (ota1_ac) | at least 15 MHz | 24.8 | 22.7 | 17.6 | 24.9 |
| Phase margin (ota1_ac) | at least 55 deg | 69.7 | 77.0 | 74.8 | 61.6 |
| CMFB loop phase margin, worse phase (ota1_cmfb) | at least 45 deg | 75.0 | 86.7 | 78.5 | 53.6 |
| Common-mode return through Ci1 in p1 (ota1_cmfb) | at most 0.5, latches at 1 | 0.10 | 0.26 | -0.09 | -0.15 |
| CMRR at 100 kHz, worst sample (ota1_cmrr) | at least 40 dB | 41.9 | | | |
| Trim span below and above the reset code (trim_range) | at least 20 mV | 29.3, 28.3 | 23.7, 23.0 | 36.1, 34.9 | 42.9, 41.6 |
| Trim step (trim_range) | | 0.91 mV | 0.74 mV | 1.13 mV | 1.34 mV |
| Offset after trim (ota1_trim) | within +-1 mV | -0.45 to 0.46 | -0.36 to 0.39 | -0.54 to 0.58 | -0.56 to 0.63 |
| Offset after trim at input common mode -20 mV and +20 mV (ota1_trim) | | -0.46 to 0.48 | -0.52 to 0.45 | -0.55 to 0.60 | -0.60 to 0.67 |
| Offset before trim (ota1_trim) | reported | -1.82 to 1.82 | -1.86 to 1.82 | -1.87 to 1.86 | -1.78 to 1.84 |
| Drift of the trimmed offset, 0 to 105 C (ota1_drift) | reported | -7.4 to 7.6 uV/C | | | |

Second OTA, bias and clocking:

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| OTA2 DC gain (ota2_ac) | at least 46 dB | 56.4 | 54.5 | 53.0 | 57.1 |
| OTA2 phase margin (ota2_ac) | at least 55 deg | 80.1 | 82.7 | 80.4 | 77.5 |
| OTA2 CMFB phase margin (ota2_cmfb) | at least 45 deg | 72.8 | 76.1 | 77.0 | 70.2 |
| Bias settling after a 10 ns ramp (bias_startup) | at most 5 us | 0.77 | 1.05 | 1.02 | 0.76 |
| Bias settling after a 100 us ramp (bias_startup) | at most 5 us | 0 | 0 | 0 | 0 |
| Non-overlap gaps (nonoverlap) | 2 to 8 ns | 3.62 | 4.61 | 5.84 | 3.66 |
| Early phase lead (nonoverlap) | at least 1 ns | 1.73 | 2.18 | 2.82 | 1.78 |
| p2 window (nonoverlap) | at least 180 ns | 191.7 | 190.7 | 189.5 | 191.7 |
| BS valid after CLK rises, 10 uV input (comparator) | at most 40 ns | 7.3 | 10.6 | 11.8 | 6.8 |
| Comparator decision delay, 1 mV input (comparator, `make comparator`) | | 7.1 ns | 9.8 ns | 11.4 ns | 6.7 ns |

The 1 mV decision delay comes from `signoff sim` of the comparator testbench;
the rest of this table comes from the CI run.

Noise of the first OTA, from `.noise` on the schematic at tt before the last
change to its common-mode sinks (an estimate, because ngspice has no periodic
noise analysis): 17.4 nV/rtHz white at 1 MHz, 3.5e-10 V2 of flicker noise
from 20 Hz to 20 kHz, and about 1.4e-10 V2 of sampled white noise in band.
Both miss their 1e-10 V2 budgets, and most of the flicker noise comes from
the common-mode sinks.

Open items, with their reasons, are in `signoff/pending`, which CI prints.
The design failures met on the way are in `doc/design_notes.rst`, and the
review of the plan is in `doc/design_review.rst`.

## Ports

| Pin | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | input | 2.56 MHz, 50% duty |
| VIP, VIN | input | differential input, common mode VCM +-20 mV |
| VREFP, VREFN, VCM | input | 0.9, 0.3 and 0.6 V from the bench |
| T5 to T0 | input | trim code TRIM[5:0], reset code 100000 |
| CAL | input | high during the trim search |
| RSTI | input | high resets both integrators |
| BS | output | bitstream, 1 for a positive decision |

## Use

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`). It judges every row of the locked limits. Only a last line
of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make run` | the whole modulator at tt at +25% of full scale: trim code, ones density and power |
| `make test` | the project's own tests (the measurement scripts) |
| `make signoff` | `signoff run signoff/modulator.toml`, every row at every corner |
| `make comparator` | comparator decision delay at ss_cold |

`.ci/run` installs pytest, runs `make test`, runs `signoff run` on every
configuration in `signoff/` and prints `signoff/pending`, the core count, the
wall time and the CPU total.

## Conventions

| Item | Convention |
|---|---|
| Phases | CLK high is p1 (sampling, comparator evaluates as p1 rises), CLK low is p2 (integration, DAC) |
| Reset | RSTI high shorts both OTAs' outputs and summing nodes pairwise; it is released just after a rising CLK edge, and BS read at the next rising edge is the first counted clock |
| BS | 1 for a positive decision, valid from 40 ns after CLK rises until the next rising edge |
| Ones-density error | `100 * ((2 * ones / 256 - 1) - Vin / 0.6 V)` in %FS, over 256 clocks after 32 settling clocks |
| Trim code | reset code 100000; a higher code acts as a positive differential input, so the input offset falls as the code rises |
| CAL | opens the resonator path and sinks half a trim step from the negative first-stage output, which raises the offset by half a step so that a search on the sign rounds |
| DC trim rule | with CAL high, bits 5 to 0 in turn: set the bit, keep it while the offset at zero input is still positive |

## Tree

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written subcircuit per leaf block, plus integrator1, integrator2 and modulator |
| `benches/` | plain ngspice decks named after the bench of each locked row |
| `tools/` | measurement scripts and their tests |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the open items |
| `doc/` | design review, design notes |

## CPU time

CPU seconds of one run of each bench on this machine (user time of `signoff
sim` with one ngspice thread). Rows with samples give the time for all 16
samples.

| Bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ota1_ac | 2 | 2 | 2 | 1 |
| ota1_cmfb | 4 | 4 | 3 | 8 |
| ota1_cmrr, 16 samples | 15 | | | |
| trim_range | 6 | 11 | 4 | 6 |
| ota1_trim, 16 samples | 18 | 23 | 21 | 20 |
| ota1_drift, 16 samples | 17 | | | |
| ota2_ac | 1 | 2 | 1 | 1 |
| ota2_cmfb | 1 | 2 | 1 | 1 |
| bias_startup, both ramps | 3 | 3 | 3 | 3 |
| nonoverlap | 14 | 15 | 15 | 14 |
| comparator | 64 | 64 | 59 | 58 |
| mod_dc25 | 1332 | 1405 | 1284 | 1345 |
| mod_dcm50 | 1341 | | | |

The whole-modulator times were taken on the revision before the last change
to OTA1's common-mode sinks; the CI runs of the current circuit took 119 and
138 CPU minutes in all, against 112 for that revision. A
whole-modulator run (supply ramp, 32 clocks of reset, 289 counted and
settling clocks) takes 21 to 23 CPU minutes, more than twice the 10 minutes
that the plan allowed. The decks already save only CLK, RSTI, BS, the
supply current and the two outputs that the DC trim rule reads, ramp the supply in 1 us and bound the time step (5 ns); the
step is set by the switching edges, and a larger bound changed nothing. The
clock counts of the rows are not shortened. On that revision a run at reltol = 1e-3
took 14 minutes and gave the same 160 ones at tt, but the decks keep the project's
1e-4.

The whole of `.ci/run`, on a clean clone on this machine (8 cores), took
1408 s of wall time and 119 CPU minutes in one run and 1673 s and 138 CPU
minutes in the next, with the same figures, almost all of it in the five
whole-modulator runs, which run side by side. On a 2-core machine the same
work needs about an hour.
