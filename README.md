# Trimmed second-order delta-sigma modulator

A fully differential, second-order, 1-bit switched-capacitor delta-sigma
modulator for on-die voltage and temperature telemetry. It is a hard macro on
IHP SG13G2 (sg13_lv transistors, cap_cmim capacitors, rppd resistors) and runs
from one supply of 1.08 to 1.32 V over 0 to 105 C. The clock (2.56 MHz) and
the reference (VREFP − VREFN = 0.6 V differential full scale) come from
outside. The bitstream BS averages to the differential input, and in-band
SNDR is taken over 20 kHz (OSR 64).

The macro has two modes, set by the CHOP pin. In the conversion mode the
logic beside the macro toggles CHOP on a rising CLK edge every 32 clocks, and
choppers inside the first OTA swap its input pair, common-mode sinks and trim
DAC at fs/64 = 40 kHz, a null of a sinc3 decimator. Their offset and flicker
noise leave the band. With CHOP held low the macro is the trimmed modulator,
whose offset the 6-bit trim code cancels; the trim search runs in that mode,
and CAL holds the choppers straight whatever CHOP does. The trim code has no
effect on the conversion mode's offset, which a bench of its own holds
within 1 mV.

| Mode | CHOP | Worst of five -6 dBFS tones, model (model_sine, 2^20 clocks, OTA1 extracted) |
|---|---|---|
| conversion | toggled every 32 clocks | 72.70 dB tt, 72.66 ss_cold, 72.61 ss_hot, 72.34 ff_hot |
| trimmed | low | 72.43 dB tt, 72.48 ss_cold, 72.07 ss_hot, 71.94 ff_hot |

These come from `make model-seeds` on this revision (first seed set); the
specification's 72 dB row is judged in the conversion mode.

The first integrator's OTA is pseudo-differential: its tail-less NMOS input
pair drives the first-stage outputs directly, a half-size replica pair senses
the input common-mode current, and PMOS sinks on that common-mode-only node
subtract it from both outputs. A common-source Miller stage and a
current-compared output CMFB follow; a slow integral path beside the CMFB
nulls its static error. A 6-bit current DAC trims the offset at
the first-stage outputs. Its unit current is a gate-source voltage over rppd,
which follows the input pair's transconductance, so the step holds over the
corners; a copy from the common-mode node supplies the DAC's fixed share of
the common-mode current. The input chopper sits between the summing nodes
and the pair's gates, and the output chopper between the first-stage outputs
(where the trim DAC joins) and the output stage's gates. OTA1 is drawn by a
klayout.db script and simulated from its extracted netlist; every other block
is a hand-written schematic.

```
            CLK  RSTI  CAL  CHOP      TRIM[5:0]
             |     |    |    |            |
        +----v-----v----v----v--+         |
        |      nonoverlap       |  p1 p2 p1e p2e, dac phases, reset, cal, chop phases
        +--+--------------+-----+
           |              |                   |
 VIP ---+--v--------------|---------+   +-----v----+
        | integrator1     |         |   | trimdac  |
 VIN ---+  Cs1 1 pF, Ci1 4 pF, Cg   +---+ into ota1|
        |  ota1 (choppers, CMFF)    |   +----------+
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

The datasheet, `doc/datasheet.rst`, is the reference for a user of the
macro: pins, operating conditions, electrical characteristics, the trim
search as a tester sequence, and the figures that are not met.

## Results

Figures come from the last `.ci/run` of this revision on a clean clone
(`signoff run signoff/modulator.toml`), unless a row says otherwise. OTA1 is
drawn, so every bench that holds it (ota1_ac, ota1_cmfb, ota1_cmrr,
ota1_noise, trim_range, ota1_trim, ota1_drift and the whole-modulator runs)
simulates its extracted netlist (capacitance only); every other block is the
transistor schematic. The model rows come from the real-number model
(`model/modulator.sv`), whose parameters come from block runs at the same
corner.

Whole modulator, trimmed by the DC rule (code 100000 found at every corner),
256 clocks after 32 settling clocks:

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Ones-density error at +25% of full scale (mod_dc25) | within +-2 %FS | 0.00 | -0.78 | 0.00 | 0.00 |
| Ones-density error at -50% of full scale (mod_dcm50) | within +-2 %FS | 0.00 | | | |
| Supply power while converting (mod_dc25) | at most 500 uW at tt | 305 | 241 | 282 | 426 |

One count in 256 is 0.78 %FS. In one extra run at ss_cold of an earlier
revision, x1 reached -0.325 to +0.393 V differential (0.411 to 0.809 V per
side) over the counted clocks, 96% of the +-0.41 V at which ota1_gain_swing
is taken.

First OTA, extracted (rows with samples give the range over 16 fixed-seed
mismatch samples, or the worst sample):

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| DC gain (ota1_ac) | at least 60 dB | 68.6 | 67.1 | 64.9 | 67.6 |
| Gain at +-0.41 V differential output (ota1_ac) | at least 60 dB | 67.6 | 64.8 | 60.4 | 65.7 |
| Unity-gain frequency into its load (ota1_ac) | at least 15 MHz | 24.5 | 22.6 | 17.4 | 24.6 |
| Phase margin (ota1_ac) | at least 55 deg | 68.2 | 75.3 | 73.5 | 60.4 |
| Output common mode less VCM, 16 samples (ota1_ac) | within +-30 mV | -1.0 to 9.5 | -1.0 to 9.6 | -0.7 to 10.2 | -0.8 to 9.6 |
| CMFB loop phase margin, worse phase (ota1_cmfb) | at least 45 deg | 77.5 | 90.3 | 84.0 | 58.7 |
| Common-mode return through Ci1 in p1 (ota1_cmfb) | at most 0.5, latches at 1 | 0.003 | 0.007 | -0.003 | -0.005 |
| CMRR at 100 kHz, worst sample (ota1_cmrr) | at least 40 dB | 40.7 | | | |
| Trim span below and above the reset code (trim_range) | at least 20 mV | 26.8, 25.9 | 28.3, 27.4 | 30.2, 29.2 | 27.1, 26.3 |
| Trim step (trim_range) | at most 1.1 mV | 0.84 | 0.88 | 0.94 | 0.85 |
| Offset after trim (ota1_trim) | within +-1 mV | -0.36 to 0.36 | -0.33 to 0.36 | -0.33 to 0.51 | -0.42 to 0.42 |
| Offset after trim, input common mode +-20 mV (ota1_trim) | | -0.42 to 0.41 | -0.39 to 0.54 | -0.34 to 0.54 | -0.45 to 0.47 |
| Offset before trim (ota1_trim) | reported | -1.58 to 1.07 | -1.52 to 1.05 | -1.70 to 1.19 | -1.75 to 1.25 |
| Drift of the trimmed offset, 0 to 105 C (ota1_drift) | reported | -0.68 to 2.19 uV/C | | | |
| Flicker noise, 20 Hz to 20 kHz (ota1_noise) | at most 0.7e-10 V2 | 2.77e-10 | 2.47e-10 | 4.68e-10 | 4.40e-10 |
| Sampled white noise in band (ota1_noise) | at most 0.8e-10 V2 | 1.19e-10 | 1.12e-10 | 1.39e-10 | 1.48e-10 |
| White density (ota1_noise) | | 17.3 nV/rtHz | 17.3 | 22.0 | 19.6 |

The CMRR's worst sample sits 0.7 dB above its row. It was 45.0 dB with the
first trim DAC and CMFB; the added devices change the mismatch draws as well
as the circuit, so the two figures are not one sample apart.

The noise figures are estimates from `.noise`, because ngspice has no periodic
noise analysis: the density is fitted as white plus 1/f between 200 kHz and
2 MHz, the flicker figure is the in-band integral less the white part, and the
sampled figure is the white density times (pi/2) beta fu / 64, with beta from
Ci1, Cs1 and the input capacitance simulated at that corner
(`tools/noise_figures.py`). The two noise rows are missed and listed in
`signoff/pending`. Four attempts to quiet the common-mode sinks, five on the
trim step and four on the output common mode are recorded in
`doc/design_notes.rst`.

Second OTA, bias and clocking (schematic, from the last CI run; these blocks
have not changed since OTA1 was drawn):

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
| Comparator decision delay, 1 mV input (comparator, an earlier run of `make comparator`, not from CI) | | 7.1 ns | 9.8 ns | 11.4 ns | 6.7 ns |

Behavioural model and trim search:

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| In-band SNDR, -6 dBFS, worst of five tones (model_sine, model) | at least 72 dB | 72.1 | 72.8 | 71.8 | 71.7 |
| Model minus transistor ones density at +25% of full scale (model_agree) | within +-1.5 %FS | 0.00 | +0.78 | 0.00 | 0.00 |
| Lag of the best match over the first 64 clocks (model_agree) | 0 | 0 | none (listed) | 0 | 0 |
| Clocks from the release until the first differing bit (model_agree) | | 79 | 10 | 23 | 149 |
| Search code less DC rule code, 16 samples (trim_agree) | 0 | 0 | 0 | 0 | 0 |
| Search codes that differ with noise and OTA2 offset on, of 16 (trim_agree) | reported | 0 | 0 | 1 | 1 |

model_sine runs the model with kT/C noise at the corner's temperature, OTA1's
white noise once per clock and its flicker noise from first-order sections
fitted to the `.noise` spectrum, each from a fixed seed, at the trim code that
the DC rule finds. It misses 72 dB at ss_hot and ff_hot, where OTA1's noise
is furthest over its budgets, and the row is listed in `signoff/pending`.
model_agree runs the whole-modulator transient as mod_dc25 does and then the
model from the same release of RSTI, with the same code and its noise off.
At ss_cold the transistors start 2.4 mV (x1) and 5.4 mV (x2) away from the
model's reset state, the residue that the last p2 in reset leaves in the
integrators, the bitstreams split at clock 10, and lags -3 and +3 tie over
the first 64 clocks, so no lag is decided there. Three changes to the reset
were tried and none was kept, and that row is listed (design notes, Early
split of the bitstreams at ss_cold).
trim_agree runs the DC rule on each mismatch sample and then
`rtl/trim_search.sv` against the model with that sample's offsets.

The trim search logic, from one run (no corner bears on it):

| Figure | Limit | Result |
|---|---|---|
| Testbench cases and failures (sar_bench) | at least 10, no failure | 18, 0 |
| Unknown outputs after reset (sar_reset) | 0 | 0 |
| Routed DRC violations, density rules apart (sar_flow) | 0 | 0 (15 density markers) |
| On-chip variation derate (sar_flow) | at least 5% | 5% |
| Setup and hold slack, slow Liberty (sar_flow) | at least 0 | 193.5 ns, 0.533 ns |
| Setup and hold slack, fast Liberty (sar_flow) | at least 0 | 194.4 ns, 0.105 ns |

Open items, with their reasons, are in `signoff/pending`, which CI prints.
The design failures met on the way are in `doc/design_notes.rst`, and the
review of the plan is in `doc/design_review.rst`.

## SNDR seed sets

model_sine takes each of its five tones from a 2^20-clock record with its own
seed (1 to 5), in the Verilator build of the model, and reports the worst
tone. `make model-seeds` runs model_sine at the four corners and then the
same tones again with seeds 6 to 10 from the parameters that run wrote
(`tools/model_run.py retone`). Worst tone in dB, OTA1 extracted:

| Revision, mode | Seeds | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| before the chopper (053d2a2 with this revision's spectrum and model scripts), trimmed | 1 to 5 | 72.32 | 72.68 | 72.09 | 72.06 |
| before the chopper, trimmed | 6 to 10 | 72.47 | 72.48 | 71.97 | 72.14 |
| this revision, conversion (row model_sndr) | 1 to 5 | 72.70 | 72.66 | 72.61 | 72.34 |
| this revision, conversion | 6 to 10 | 72.71 | 72.77 | 72.66 | 72.47 |
| this revision, trimmed (printed beside the row) | 1 to 5 | 72.43 | 72.48 | 72.07 | 71.94 |
| this revision, trimmed | 6 to 10 | 72.41 | 72.59 | 72.12 | 71.88 |

Before the chopper the trimmed modulator met 72 dB with one seed set and
missed it with the other at ss_hot, so the row could not be held in that
mode. In the conversion mode the worst corner, ff_hot, keeps 0.34 dB or more
over the row with both seed sets. The trimmed mode reads 0.12 and 0.26 dB
lower at ff_hot than before the chopper; the cause was not separated.

## First OTA layout

![OTA1 layout](doc/ota1_layout.png)

`layout/ota1.py` draws OTA1 with the kit's PCells (`make layout`, into
`build/gds/ota1.gds`); `make layout-plot` redraws the picture above. The cell
is 179 um by 193 um. The input pair and the half-size replica pair are placed
as a common-centroid quad of single fingers with a shorted dummy at each end,
the sinks and the replica diode share one row with dummies, and the output
stage and its cascodes are mirrored pairs. The CMFB integral path sits in the
left column beside the CMFB mirrors. Each NMOS row has a row of substrate
ties below it. The Miller, zero, CMFB lead and integrating capacitors and the
zero resistors run across the top, and the four CMFB sense resistors are
eight straight 125 um rppd segments each, down the right side beside their
two 500 um taps. Nets leave the rows on Metal2 to vertical Metal3 trunks in a
central channel, and every port is labelled in the top cell.

`signoff run signoff/ota1.toml` signs OTA1 off alone: zero errors in the
kit's DRC deck, an LVS match (41 devices, 12 ports), 1117 fF of extracted
wiring capacitance, and the phase margin into its integrating load on the
extracted netlist (68.2, 75.3, 73.5 and 60.4 degrees at tt, ss_cold, ss_hot
and ff_hot). `make layout-rules` measures two of the kit's rules on the
drawing with `tools/rule_figures.py`:

| Figure | Rule | Drawn OTA1 |
|---|---|---|
| Largest distance from N+ outside an N-well to a substrate tie (LU.b) | at most 20 um | 12.4 um |
| Smallest space beside Metal1 wider than 0.3 um | at least 0.22 um | 1.91 um |
| Smallest space beside Metal2 wider than 0.39 um | at least 0.24 um | 0.83 um |
| Smallest space beside Metal5 wider than 0.39 um | at least 0.24 um | 2.0 um |
| Smallest space beside Metal5 wider and longer than 10 um | at least 0.6 um | 2.0 um |

Metal3, Metal4 and TopMetal2 carry no line wide enough to fall in a class.
These figures cannot be signoff rows, because a command bench must read the
extracted netlist and this one reads only the GDS; the item is listed in
`signoff/pending`, and `.ci/run` fails when `make layout-rules` finds a broken
rule.

Planted faults, each a patch that signoff applies to a copy:

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/ota1_tie_row.patch` | the input quad drawn without its top tie row (about 31 um to the nearest tie) | DRC (LU.b), in signoff/ota1.toml |
| `tests/faults/ota1_drain_swap.patch` | one input finger's drain strapped to XN | LVS, in signoff/ota1.toml |
| `tests/faults/trimdac_bit4.patch` | the trim DAC's bit 4 built from the bit-3 cell (8 unit fingers) | trim_span_pos, in signoff/modulator.toml |
| `tests/faults/resonator_cap.patch` | the resonator capacitors drawn for 68 fF instead of 6.8 fF | model_sndr, in signoff/modulator.toml |
| `tests/faults/chopper_straight.patch` | every crossed leg of both choppers wired straight, in schematic and drawing, so the choppers never swap | chop_suppression (fault chopper_straight) and model_sndr (fault chopper_straight_sndr), in signoff/modulator.toml |
| `tests/faults/chopper_wrong_phase.patch` | one crossed PMOS of the output chopper on CSB instead of CXB, in schematic and drawing | chop_offset, in signoff/modulator.toml |
| `tests/faults/trim_search_count.patch` | BS registered once more in the trim search, so each count window starts one clock early | sar_failures (7 of 20 cases), in signoff/modulator.toml |

## Model records and plots

`make model-records` runs model_sine at tt and then runs the model alone with
the parameters that run wrote, its trim code, noise on and seed 1
(`tools/model_records.py`). It writes `doc/model_records.csv` and
`doc/sndr_amplitude.png`, and fails, naming the record, when a record cannot
be made. The records and the two model plots below come from the revision
before the chopper (f4213f0), in the trimmed mode on 2^16-clock records; the
target now takes 2^20-clock records in Icarus and was not run again on this
revision. From that run:

| Record | Figure |
|---|---|
| Peak SNDR, 5.12 kHz tone | 72.9 dB at -5 dBFS |
| Input at which the linear part reaches 0 dB SNDR | -80.9 dBFS |
| Dynamic range, from that input to full scale | 80.9 dB |
| Recovery after 256 clocks at 1.3 times full scale, from a -6 dBFS tone | 30 clocks |
| Recovery after 256 clocks at 1.3 times full scale, from +0.5 of full scale DC | 29 clocks |

![SNDR against input](doc/sndr_amplitude.png)

The sweep takes one record of 2^16 clocks, after 256 settling clocks, at each
input from -80 to 0 dBFS in 5 dB steps and at -3 and -1 dBFS, and measures it
as model_sine does. The linear part is every input at least 20 dB below the
peak's, fitted with a line of unit slope, because the noise floor does not
move with the input (a free fit of the same points gives a slope of 0.99).

The overload testbench (`model/overload_tb.sv`) applies 32768 clocks of the
normal input, 256 clocks at 1.3 times full scale and 8192 clocks of the
normal input again, and writes x1 and x2 of the model at every clock. The
envelope is the largest |x1| and |x2| of the first stretch after its first 256
clocks (0.415 and 0.314 V differential from the tone), widened by 2% so that a
rare peak late in the record is not taken for a slow recovery. The recovery is
the number of clocks after the overload until both outputs stay inside it for
the rest of the record. Both integrators reach their clip during the
overload, and x2 stays there for the first 8 clocks after it (12 from DC).
The plan estimated about 15 clocks. The model clips each integrator's
differential output at +-VDD, because each output lies between the rails.
`tools/model_run.py` writes VDD from the corner, and a loop inside its
envelope never reaches the clip.

`make plots` runs model_sine at tt, and ota1_ac and trim_range at tt,
ss_cold, ss_hot and ff_hot without mismatch, into `build/plots`, and draws the
pictures below with `tools/plots.py`. It redraws `doc/sndr_amplitude.png` from
`doc/model_records.csv`. ota1_ac writes its gain and phase to `bode.txt`, and
trim_range the offset at every code to `offset.txt`, in their run folders;
neither file changes a printed figure (both benches compared at tt with and
without the line). The plots need matplotlib (`python3 -m pip install
matplotlib`), which `.ci/run` does not install, because CI draws no picture.

| Picture | Made by | From |
|---|---|---|
| `doc/model_spectrum.png` | `make plots` | the model's 5.12 kHz record of model_sine at tt, power per bin relative to a full-scale sine, Blackman-Harris window |
| `doc/ota1_bode.png` | `make plots` | ota1_ac on the extracted OTA1 at four corners |
| `doc/trim_offset.png` | `make plots` | trim_range on the extracted OTA1 at four corners |
| `doc/sndr_amplitude.png` | `make model-records`, redrawn by `make plots` | `doc/model_records.csv` |
| `doc/ota1_layout.png` | `make layout-plot` | `build/gds/ota1.gds` |

![Model output spectrum](doc/model_spectrum.png)

![OTA1 open-loop gain and phase](doc/ota1_bode.png)

![OTA1 offset against trim code](doc/trim_offset.png)

`make model-verilator` builds the model with `model/stream_tb.sv` and the
chop divider in Verilator (`--binary --timing`) and runs it and Icarus on
`tests/cases/model_nominal.txt` with noise on, a -6 dBFS tone and 2^14
counted clocks, once with CHOP low and once with CHOP toggling
(`tools/model_verilator.py`); `make test` runs the same check. It fails when
the two bitstreams differ. They agree bit for bit, because the model's noise
comes from its own xorshift streams. The source builds unchanged; only the
ZERODLY warning is switched off, since the clock's half period is computed at
run time. model_sine runs its 2^20-clock records in this build, 0.9 s each.

## Corner crossings

`make crossings` (`tools/crossings.sh`, with the extra corners in
`tests/cases/crossings.toml`) runs each block's shortest testbench once at the
crossings that the ranges allow, and OTA1's testbenches with its input common
mode at VCMI1 +-20 mV. The other blocks and the whole modulator come from one
run on the schematic of the revision that drew OTA1, with the first trim DAC
and the first CMFB. OTA1's testbenches were run again on the schematic of
this revision (`tools/crossings.sh trim_range ota1_trim ota1_ac ota1_cmfb`).
There ota1_cmfb found no operating point at ff, 1.32 V, 0 C with wcs
passives, and it now runs with a 1e13 ohm shunt on every node (design notes,
Output common mode); that crossing was run again alone. One row of the
project's own, the gain at peak swing, is missed at two crossings and listed
in `signoff/pending`. The tightest figures:

| Block, testbench | Crossing | Figure | Limit |
|---|---|---|---|
| bias, bias_startup | ss_cold (ss, 1.08 V, 0 C) | 1.05 us | at most 5 us |
| OTA1, ota1_ac | ff, 1.32 V, 0 C, bcs, input common mode +20 mV | 55.6 deg phase margin | at least 55 deg |
| OTA1, ota1_ac | ff, 1.08 V, 105 C, wcs, input common mode -20 mV | 15.2 MHz | at least 15 MHz |
| OTA1, ota1_ac | ss_hot, input common mode -20 mV | 15.4 MHz | at least 15 MHz |
| OTA1, ota1_ac | ss, 1.08 V, 105 C, bcs, input common mode +20 mV | 57.1 dB at +-0.41 V (missed) | at least 60 dB |
| OTA1, ota1_ac | ff, 1.08 V, 105 C, bcs, input common mode +20 mV | 59.2 dB at +-0.41 V (missed) | at least 60 dB |
| OTA1, ota1_ac, 16 samples | ss, 1.08 V, 105 C, bcs, input common mode +20 mV | -24.3 to +7.8 mV output common mode | within +-30 mV |
| OTA1, ota1_cmfb | ff, 1.32 V, 0 C, wcs | 53.1 deg, return 0.009 | at least 45 deg, at most 0.5 |
| trim DAC, trim_range | ff, 1.32 V, 0 C, wcs | 21.4 mV span, 0.69 mV step | at least 20 mV |
| trim DAC, trim_range | ss, 1.08 V, 105 C, bcs | 1.05 mV step | at most 1.1 mV |
| OTA1 and trim, ota1_trim | ss, 1.08 V, 0 C, bcs, input common mode +20 mV | -0.63 mV | within +-1 mV |
| OTA2, ota2_ac | ss, 1.08 V, 105 C, bcs | 52.3 dB gain | at least 46 dB |
| OTA2, ota2_cmfb | ff, 1.32 V, 0 C, bcs | 68.5 deg | at least 45 deg |
| comparator | ss, 1.08 V, 105 C, bcs | 11.8 ns | at most 40 ns |
| nonoverlap | ff, 1.32 V, 0 C | 1.29 ns early lead, 2.70 ns gap | at least 1 ns, 2 to 8 ns |
| whole modulator, mod_dc25 | ff, 1.08 V, 105 C, bcs | 0.00 %FS, 315 uW | within +-2 %FS |

The crossings are ss and ff at 1.08 and 1.32 V and 0 and 105 C with bcs
passives, and ss with bcs and ff with wcs passives at both temperatures (ff
with wcs also at 1.08 V and 105 C). The run took 38 minutes of wall time and
51 CPU minutes, 24 of them in the whole-modulator transient.

## Ports

| Pin | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | input | 2.56 MHz, 50% duty |
| VIP, VIN | input | differential input, common mode VCM +-20 mV |
| VREFP, VREFN, VCM | input | 0.9, 0.3 and 0.6 V from the bench |
| T5 to T0 | input | trim code TRIM[5:0], reset code 100000 |
| CAL | input | high during the trim search; holds the choppers straight |
| RSTI | input | high resets both integrators |
| CHOP | input | chop state, toggled every 32 clocks just after a rising CLK edge in the conversion mode, low in the trimmed mode |
| BS | output | bitstream, 1 for a positive decision |

## Use

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`). It judges every row of the locked limits. Only a last line
of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`. The model and the logic need Icarus
Verilog (`iverilog`, `vvp`), the flow needs Yosys, OpenROAD and the
OpenROAD flow scripts at `$FLOW_HOME`, and `make model-verilator` needs
Verilator; all of them are installed on this machine, and `.ci/run` stops
when one is missing.

| Command | What it does |
|---|---|
| `make run` | the whole modulator at tt at +25% of full scale in the conversion mode: trim code, ones density, power and the model beside it |
| `make test` | the project's own tests (the measurement scripts) |
| `make layout` | draws OTA1 into `build/gds/ota1.gds` |
| `make layout-rules` | LU.b and wide-metal spacing measured on the drawing, failing on a broken rule |
| `make layout-plot` | redraws `doc/ota1_layout.png` |
| `make signoff` | `signoff run signoff/modulator.toml`, every row at every corner |
| `make comparator` | comparator decision delay at ss_cold |
| `make crossings` | each block's shortest testbench at the corner crossings, then the whole modulator at ff, 1.08 V, 105 C |
| `make sar` | the trim search testbench on the model (sar_bench) and its reset test (sar_reset) |
| `make flow` | the stock OpenROAD flow on the whole logic (trim search and chop divider) into `build/flow`, with its DRC and slack figures |
| `make model-seeds` | model_sine at the four corners, then its tones in both modes with a second seed set |
| `make trimmed` | mod_dc25 in the trimmed mode at ss_cold, ss_hot and ff_hot, outside CI |
| `make model-records` | model_sine at tt, then the model's SNDR against input and its overload recovery, into `doc/model_records.csv` |
| `make plots` | the model's spectrum, OTA1's gain and phase and its offset against trim code, from fresh runs, into `doc/` |
| `make model-verilator` | the model built by Verilator, compared bit for bit with Icarus in both modes (also run by `make test`) |

`.ci/run` installs pytest and the klayout module, runs `make test`, draws OTA1
and checks its layout rules, runs `signoff run` on both configurations in
`signoff/` at the same time, and prints their reports, `signoff/pending`, the
core count, the wall time and the CPU total. `signoff/modulator.toml` holds
every locked row and the project's own rows; `signoff/ota1.toml` signs the
drawn OTA1 off alone, with DRC, LVS and its extracted phase margin.

The last run on a clean clone (revision f4213f0; the commits after it change
only documents), on 8 cores with nothing else running, took 1649 s of wall
time (27.5 minutes) and 164.5 CPU minutes, and ended with `SIGNOFF OPEN` for
the modulator (everything failing is listed) and `SIGNOFF PASS` for OTA1.
Three earlier clean-clone runs of the same decks on the same machine took
1464 s and 146.5 CPU minutes (revision 874746c), 1703 s and 165.5 CPU
minutes (revision 2dbeae7) and 1841 s and 182.0 CPU minutes (revision
58c9562). Every whole-modulator and model bench gave the same output in all
four, but each transient took 1039 to 1107 s, then 1192 to 1318 s, then
1383 to 1451 s and last 1209 to 1270 s, so the machine's own speed moved by
a third over the session, and the wall time follows it.
The whole-modulator transients set the wall time. mod_dc25 and model_agree
simulate the same transient at each corner, so within one signoff run they
share it, and five transients run (mod_dc25 at four corners, mod_dcm50 at
tt) while the four model_agree runs wait for theirs. CI gives signoff four
slots more than cores, because the waiting runs hold a slot without a core.
The clean-clone run before that change took 2508 s and 215.5 CPU minutes on
the same machine, in the session's first hour, with the same output from
every whole-modulator bench; the run of revision 874746c, 40 minutes later,
is the one to compare it with (0.58 of the wall time, 0.68 of the CPU).

## Conventions

| Item | Convention |
|---|---|
| Phases | CLK high is p1 (sampling, comparator evaluates as p1 rises), CLK low is p2 (integration, DAC) |
| Reset | RSTI high shorts both OTAs' outputs and summing nodes pairwise; it is released just after a rising CLK edge, and BS read at the next rising edge is the first counted clock |
| BS | 1 for a positive decision, valid from 40 ns after CLK rises until the next rising edge |
| Ones-density error | `100 * ((2 * ones / 256 - 1) - Vin / 0.6 V)` in %FS, over 256 clocks after 32 settling clocks |
| Trim code | reset code 100000; a higher code acts as a positive differential input, so the input offset falls as the code rises |
| CAL | opens the resonator path and sinks half a trim step from the negative first-stage output, which raises the offset by half a step so that a search on the sign rounds; holds the choppers straight |
| CHOP | toggled by the logic every 32 clocks in the conversion mode, first 32 clocks after the release of RSTI straight; low in the trimmed mode |
| DC trim rule | with CAL high, bits 5 to 0 in turn: set the bit, keep it while the offset at zero input is still positive |

## Tree

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written subcircuit per leaf block, plus integrator1, integrator2 and modulator |
| `rtl/` | the logic: trim search, chop divider and the top that holds both |
| `tb/` | the trim search testbench, its reset test, and the search on the model that trim_agree runs (Icarus) |
| `flow/` | the OpenROAD flow configuration, constraints and timing script of the logic |
| `benches/` | plain ngspice decks named after the bench of each locked row, and the includes of the whole-modulator command benches |
| `layout/` | the OTA1 layout script and its plot generator |
| `tools/` | the whole-modulator driver, measurement scripts, the crossings script, and their tests |
| `tests/` | planted faults (`tests/faults`) and the crossings configuration (`tests/cases`) |
| `signoff/` | both sign-off configurations, the copies of the locked limits and the open items |
| `model/` | the real-number model of the loop and its stream and overload testbenches |
| `doc/` | the datasheet, design review, design notes, the trim search logic, the noise attempts kept as records, the model records and the plots |

## CPU time

mod_dc25 and mod_dcm50 are command benches (`tools/modulator_run.py`). Each
run first applies the DC trim rule of the OTA1 trim testbenches
(`benches/ota1_search.inc`) to bias, OTA1 and the trim DAC at operating points,
then runs the whole-modulator transient (supply ramp, 32 clocks of reset, 289
counted and settling clocks) with the code it found, and counts the ones. The
first build carried an idle copy of bias, OTA1 and the trim DAC inside the
transient for the trim rule (90 of 435 transistors); it is gone.

The two revisions were run side by side at ss_cold on this machine, started
together while other simulations shared it (load 5 to 10), on the same
circuit: the first build's deck took 2104 CPU seconds and the command bench
1590, a ratio of 0.76, with the same figures (code 100000, 159 ones,
220.68 uW). The transient's tolerance was compared at every corner on the
command bench, both settings started together on the same machine, with the
extracted OTA1 and the first trim DAC (user time of `signoff sim`):

| Corner | reltol 1e-4: ones, power, CPU | reltol 3e-4 | reltol 5e-4 |
|---|---|---|---|
| tt | 160, 281.56 uW, 1234 s | 160, 281.56 uW, 911 s, same bitstream | stops at 9.4 us, time step too small (at cal) |
| ss_cold | 159, 220.67 uW, 1294 s | 159, 220.66 uW, 948 s | stops at 21.9 us (clk) |
| ss_hot | 159, 261.16 uW, 1227 s | 159, 261.16 uW, 978 s, same bitstream | not run |
| ff_hot | 160, 396.91 uW, 1156 s | stops at 78.1 us (clk) after 609 s | not run |

At ss_cold the two bitstreams agree for 179 clocks and then part, with the
same count. reltol 3e-4 would save about a quarter, but it gives no figure at
ff_hot. With 50 fF added on every digital pin of the testbench, 3e-4 passed at
ff_hot (160 ones, 396.93 uW, 861 s) and ss_cold, and stopped at ss_hot
(90.6 us, at vrefp), and 1e-3 stopped at tt and ff_hot. An earlier comparison
with the OTA1 schematic found 1e-3 stopping at every corner. The decks
therefore keep the project's 1e-4, and a run stays at about 19 to 22 CPU
minutes on this machine with the first CMFB, and about 27 with its integral
path, over the plan's 12. The step is set by the switching
edges: the decks already save only CLK, RSTI, BS and the supply current, ramp
the supply in 1 us and bound the time step (5 ns). The clock counts of the
rows are not shortened.

ngspice's statistics show that device evaluation takes 90% of a run, and
that most steps fall within a few nanoseconds of the clock edges, where the
small switching devices' charges lie under chgtol. From 100 ns after the
release of RSTI the decks raise chgtol from 1e-14 to 5e-14. Run side by side
with the deck before it at tt, ss_cold, ss_hot and ff_hot (mod_dc25), at tt
(mod_dcm50) and at the crossing ff, 1.08 V, 105 C, it gave the same
bitstream over all 289 clocks and the same power within 0.02%, at 0.70 to
0.78 of the CPU (design notes, Transient CPU time). A run now takes 15 to
19 CPU minutes on this machine and 17 to 24 on the machine of the last CI
runs, whose speed drifted, still over the plan's 12, and the item stays in
`signoff/pending`.
reltol 3e-4 from the same point stopped on a time step too small at all four
corners there, and trapezoidal integration or abstol 1e-10 saved 3 to 6% in a
short copy, so neither was taken.

CPU seconds of one run of the other testbenches on this machine (user time of
`signoff sim` with one ngspice thread, from the first build, schematic OTA1);
rows with samples give the time for all 16 samples:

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

`signoff run signoff/ota1.toml` (DRC, LVS, extraction, ota1_ac at four
corners and both layout faults) took 14 s of wall time and 26 CPU seconds.

The model's own targets were timed on this machine while other simulations
shared it (user and system time of make): `make model-records` took
213 CPU seconds and 143 s of wall time (model_sine about 60 s, then 21 model
runs on two processes), `make plots` took 159 CPU seconds (model_sine, then
ota1_ac and trim_range at four corners on one process), and
`make model-verilator` took 12 CPU seconds, 7.5 of them in the Verilator build.
