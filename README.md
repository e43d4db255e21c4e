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

| Mode | CHOP | Worst of five -6 dBFS tones, model (model_sine, 2^20 clocks, OTA1 and OTA2 extracted) |
|---|---|---|
| conversion | toggled every 32 clocks | 72.70 dB tt, 72.75 ss_cold, 72.55 ss_hot, 72.42 ff_hot |
| trimmed | low | 72.43 dB tt, 72.55 ss_cold, 72.11 ss_hot, 72.01 ff_hot |

These come from the clean-clone CI run of 0150b20 (first seed set); the
specification's 72 dB row is judged in the conversion mode, and the trimmed
mode does not hold it at every corner.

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
(where the trim DAC joins) and the output stage's gates. OTA1, OTA2 and the
comparator are drawn by klayout.db scripts and simulated from their extracted
netlists; the other blocks are hand-written schematics.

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

Figures come from the clean-clone `.ci/run` run of revision 0150b20
(`signoff run` of every configuration in `signoff/`) unless a row says
otherwise. OTA1, OTA2 and the comparator are drawn, so every bench that holds
one of them (the OTA1, trim and chop benches, ota2_ac, ota2_cmfb, comparator,
model_sine, trim_agree and the whole-modulator runs) simulates its extracted
netlist (capacitance only); the bias, the trim DAC, the non-overlap generator
and the switches are transistor schematics. The model rows come from the
real-number model (`model/modulator.sv`), whose parameters come from block
runs at the same corner.

Whole modulator in the conversion mode (mod_dc25) and in the trimmed mode
(mod_dcm50), trim code found by the DC rule (100000 at every corner), 256
clocks after 32 settling clocks. mod_dc25 then runs the model from the same
release of RSTI with its noise off:

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Ones-density error at +25% of full scale (mod_dc25) | within +-2 %FS | 0.00 | -0.78 | -0.78 | 0.00 |
| Ones-density error at -50% of full scale, trimmed (mod_dcm50) | within +-2 %FS | +0.78 | | | |
| Supply power while converting (mod_dc25) | at most 500 uW at tt | 305.9 | 241.7 | 282.3 | 427.0 |
| Model minus transistor ones density (mod_dc25) | within +-1.5 %FS | 0.00 | +0.78 | +0.78 | 0.00 |
| Lag of the best match over the first 64 clocks (mod_dc25) | 0 | two lags tie | 0 | 0 | 2 |
| Clocks from the release until the first differing bit (mod_dc25) | | 0 | 23 | 23 | 0 |

One count in 256 is 0.78 %FS. The lag row is missed and listed: at tt two
lags match equally well, so the bench prints none, and at ff_hot the best lag
is 2. The first counted bit is decided while both integrators are shorted, on
a residue of the last DAC charge that the model leaves out (design notes,
Early split of the bitstreams at ss_cold), and the ones densities still
agree.

First OTA, extracted, with its choppers (rows with samples give the range
over 16 fixed-seed mismatch samples, or the worst sample). ota1_ac takes
each figure as the worse of the chopper straight and swapped:

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| DC gain (ota1_ac) | at least 60 dB | 68.6 | 67.1 | 65.0 | 67.5 |
| Gain at +-0.41 V differential output (ota1_ac) | at least 60 dB | 67.6 | 64.9 | 60.8 | 65.7 |
| Unity-gain frequency into its load (ota1_ac) | at least 15 MHz | 24.4 | 22.1 | 17.0 | 24.6 |
| Phase margin (ota1_ac) | at least 55 deg | 65.7 | 71.2 | 70.9 | 59.3 |
| Phase margin, 16 samples (ota1_ac) | | 64.7 to 66.4 | 69.8 to 72.2 | 70.1 to 71.5 | 58.5 to 59.8 |
| Output common mode less VCM, 16 samples (ota1_ac) | within +-30 mV | -0.6 to 7.9 | -0.6 to 7.9 | 0.4 to 8.3 | 0.0 to 8.0 |
| CMFB loop phase margin, worse phase (ota1_cmfb) | at least 45 deg | 109.8 | 113.9 | 113.7 | 87.5 |
| Common-mode return through Ci1 in p1 (ota1_cmfb) | at most 0.5, latches at 1 | 0.005 | 0.008 | 0.001 | -0.001 |
| CMRR at 100 kHz, worst sample (ota1_cmrr) | at least 40 dB | 39.6 (missed) | | | |
| Trim span below and above the reset code (trim_range) | at least 20 mV | 26.8, 25.9 | 28.3, 27.4 | 30.2, 29.2 | 27.1, 26.3 |
| Trim step (trim_range) | at most 1.1 mV | 0.84 | 0.88 | 0.94 | 0.85 |
| Offset after trim (ota1_trim) | within +-1 mV | -0.41 to 0.43 | -0.33 to 0.50 | -0.44 to 0.52 | -0.41 to 0.41 |
| Offset after trim, input common mode +-20 mV (ota1_trim) | | -0.48 to 0.55 | -0.54 to 0.74 | -0.50 to 0.60 | -0.47 to 0.46 |
| Offset before trim (ota1_trim) | reported | -1.54 to 1.54 | -1.56 to 1.52 | -1.57 to 1.63 | -1.63 to 1.62 |
| Drift of the trimmed offset, 0 to 105 C (ota1_drift) | reported | -1.36 to 1.69 uV/C | | | |
| Chopped-mode offset (chop_offset) | within +-1 mV | -0.044 to 0.068 | -0.048 to 0.069 | -0.052 to 0.083 | -0.049 to 0.084 |
| Suppression of the offset at codes 000000 and 111111, worst (chop_offset) | at least 40 dB | 52.3 | 52.3 | 51.4 | 50.8 |
| Charge of one swap into Ci1 (chop_offset) | | -4.1 to 4.4 fC | -5.1 to 5.3 | -5.3 to 5.5 | -3.6 to 4.0 |
| Gate capacitance inside the input chopper (ota1_noise) | | 0.755 pF | 0.723 | 0.752 | 0.806 |
| Feedback factor in p1, Ci1/(Ci1 + Cgate) (ota1_noise) | | 0.841 | 0.859 | 0.854 | 0.817 |
| Input and output chopper resistance (ota1_noise) | | 127, 3325 ohm | 330, 4954 | 288, 4890 | 95, 1986 |
| Flicker noise, 20 Hz to 20 kHz, trimmed mode (ota1_noise) | at most 0.7e-10 V2 | 2.77e-10 | 2.48e-10 | 4.68e-10 | 4.40e-10 |
| Sampled white noise in band (ota1_noise) | at most 0.8e-10 V2 | 1.19e-10 | 1.13e-10 | 1.41e-10 | 1.48e-10 |
| White density (ota1_noise) | | 17.4 nV/rtHz | 17.6 | 22.3 | 19.7 |

The CMRR row is missed in one of 16 samples and listed. Run once over 64
samples at tt (`signoff sim signoff/modulator.toml ota1_cmrr --corner tt
--samples 64`, extracted), its worst sample is 38.3 dB and three fall below
40 dB; on the schematic the worst of 16 is 42.5 dB and of 64 40.3 dB. The
extracted netlist lists its devices in another order, so its samples are
another draw of the same spread. The input pair and the common-mode sinks set
it in about equal shares, and one attempt on the sinks is recorded in the
design notes (CMRR tail on the extracted OTA1).

The noise figures are estimates from `.noise`, because ngspice has no periodic
noise analysis: the density is fitted as white plus 1/f between 200 kHz and
2 MHz, the flicker figure is the in-band integral less the white part, and the
sampled figure is the white density times (pi/2) beta fu / 64, with beta from
Ci1, Cs1 and the input capacitance simulated at that corner
(`tools/noise_figures.py`). They are taken with the chopper straight. The two
noise rows are missed and listed in `signoff/pending`; the conversion mode
moves the flicker out of the band.

Second OTA and comparator (extracted), bias and clocking (schematic):

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| OTA2 DC gain (ota2_ac) | at least 46 dB | 56.8 | 54.9 | 53.4 | 57.4 |
| OTA2 phase margin (ota2_ac) | at least 55 deg | 78.6 | 81.4 | 79.1 | 75.8 |
| OTA2 CMFB phase margin (ota2_cmfb) | at least 45 deg | 70.4 | 73.8 | 74.9 | 67.9 |
| Bias settling after a 10 ns ramp (bias_startup) | at most 5 us | 0.77 | 1.05 | 1.02 | 0.76 |
| Bias settling after a 100 us ramp (bias_startup) | at most 5 us | 0 | 0 | 0 | 0 |
| Non-overlap gaps (nonoverlap) | 2 to 8 ns | 3.62 | 4.61 | 5.84 | 3.66 |
| Early phase lead (nonoverlap) | at least 1 ns | 1.73 | 2.18 | 2.83 | 1.78 |
| p2 window (nonoverlap) | at least 180 ns | 191.7 | 190.7 | 189.5 | 191.7 |
| Chop phases both off at a change (nonoverlap) | at least 1 ns | 2.06 | 2.67 | 3.32 | 2.02 |
| First chop phase change after p2 falls (nonoverlap) | at least 1 ns | 3.84 | 4.98 | 6.18 | 3.79 |
| Last chop phase change ahead of p1e falling (nonoverlap) | at least 20 ns | 187.6 | 185.4 | 182.8 | 187.6 |
| Chop phase edge into 150 fF (nonoverlap) | at most 3 ns | 0.57 | 0.79 | 0.83 | 0.47 |
| Chop phases held straight while CAL is high (nonoverlap) | at least 90% of VDD | 100 | 100 | 100 | 100 |
| BS valid after CLK rises, 10 uV input (comparator) | at most 40 ns | 8.97 | 14.38 | 14.79 | 7.91 |

Behavioural model and trim search:

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| In-band SNDR, -6 dBFS, worst of five tones, conversion mode (model_sine, model) | at least 72 dB | 72.70 | 72.75 | 72.55 | 72.42 |
| The same in the trimmed mode, printed beside it (model_sine, model) | | 72.43 | 72.55 | 72.11 | 72.01 |
| Search code less DC rule code, 16 samples (trim_agree) | 0 | 0 | 0 | 0 | 0 |
| The same with CHOP left toggling through the search (trim_agree) | 0 | 0 | 0 | 0 | 0 |
| Search codes that differ with noise and OTA2 offset on, of 16 (trim_agree) | reported | 0 | 2 | 1 | 0 |

model_sine runs the model on 2^20-clock records, one a tone, with kT/C noise
at the corner's temperature, OTA1's white noise once per clock and its
flicker noise from first-order sections fitted to the `.noise` spectrum, each
from a fixed seed, at the trim code that the DC rule finds. In the conversion
mode the flicker and the offset change sign while the choppers are swapped,
scaled by the suppression that chop_offset measures without mismatch, and
each swap adds the gate noise held in p1 and the switches' kT/C, from the
gate capacitance and feedback factor of ota1_noise. trim_agree runs the DC
rule on each mismatch sample and then the logic top against the model with
that sample's offsets.

The logic, from one run (no corner bears on it):

| Figure | Limit | Result |
|---|---|---|
| Testbench cases and failures (sar_bench) | at least 10, no failure | 20, 0 |
| Unknown outputs after reset (sar_reset) | 0 | 0 |
| Routed DRC violations of the whole logic, density rules apart (sar_flow) | 0 | 0 (14 density markers) |
| On-chip variation derate (sar_flow) | at least 5% | 5% |
| Setup and hold slack, slow Liberty (sar_flow) | at least 0 | 193.5 ns, 0.503 ns |
| Setup and hold slack, fast Liberty (sar_flow) | at least 0 | 194.4 ns, 0.089 ns |
| Decimator testbench cases and failures (decim_bench) | at least 18, no failure | 18, 0 |
| Words of an all-ones and an all-zeros stream (decim_bench) | exactly +262144, -262144 | +262144, -262144 |
| Words until a half-scale step settles within 256 LSB (decim_bench) | at most 3 | 3 |
| Words until recovery after 1.3 times full scale, then +25% (decim_bench) | at most 3 | 3 |
| Mean word less the density of the bits under it, worst of eleven DC levels (decim_bench) | at most 175 LSB | 34.9 LSB |
| SNDR of the words less the bitstream's in-band SNDR, -6 dBFS (decim_bench) | at least 0 dB | 1.74 dB (74.34 against 72.59) |

decim_bench runs the whole logic in Icarus with the model, from the committed
nominal parameters and seed 1, and checks every word against the sum of the
bits that the logic sampled, and DRDY on every clock. Its DC sweep runs from
-50% to +50% of full scale in eleven steps. A word counts as settled within
256 LSB, about eight times the words' noise at -6 dBFS. The DC bound is the
uncertainty that the first integrator's swing leaves on the density of the
8192 bits under 128 words, 2 (0.41/0.6) / (0.25 8192) 2^18. The words read
above the bitstream because the filter's droop near 20 kHz removes more
shaped noise than aliasing adds; a filter one order short reads 14 dB below.

The trimmed mode's mod_dc25 at the other corners runs outside CI with
`make trimmed`. It was run once with the transient at chgtol 1e-14
throughout, OTA1 drawn and OTA2 and the comparator as schematics (the
benches of 0150b20 before the two blocks got their layout keys):

| Figure, trimmed mode (mod_dc25_trimmed) | ss_cold | ss_hot | ff_hot |
|---|---|---|---|
| Ones-density error at +25% of full scale | 0.00 %FS | 0.00 %FS | -0.78 %FS |
| Supply power | 241.5 uW | 282.1 uW | 426.7 uW |
| Model minus transistor ones density | 0.00 | 0.00 | +0.78 |
| Lag of the best match, first differing clock | 3, 0 | 0, 23 | 2, 0 |

## Overload

`make overload` runs the whole modulator in the conversion mode at ss_cold
and ff_hot with the input at 1.3 times full scale from power-up through the
first 64 clocks after the release of RSTI, then at +25%, for 224 clocks, and
the model from the same release with its noise off (mod_overload, no row).
It saves only x1, x2 and OTA1's outputs. Recovery is counted from the first
clock that carries +25% until the ones density over the next 32 clocks is
within 2 %FS of the density that the model settles to, and the model's own
recovery is counted the same way. The figures come from one run of the
bench with OTA1 extracted and OTA2 and the comparator as schematics, before
they were drawn, with the transient at chgtol 1e-14 throughout; the recovery
figures were taken again from that run's records by the present
`tools/overload.py`:

| Figure | ss_cold | ff_hot |
|---|---|---|
| Clocks to recover, transistors | 8 | 9 |
| Clocks to recover, model | 6 | 9 |
| Ones density over the last 96 clocks, transistors and model | 27.1, 25.0 %FS | 25.0, 25.0 %FS |
| Peak x1 and x2, differential, at the end of p2 | 1.060, 1.062 V | 1.294, 1.302 V |
| Peak x1 and x2 in the model, clipped at the supply | 1.08, 1.08 V | 1.32, 1.32 V |
| OTA1 output common mode, settled | 0.6036 V | 0.6037 V |
| Largest excursion of OTA1's output common mode | +128 mV | -171 mV |
| Supply power | 235.4 uW | 412.7 uW |

Both integrators sit at the supply during the overload. OTA1's output common
mode moves by 72 mV at ss_cold and 46 mV at ff_hot while its outputs are
held there, jumps as the first integrator leaves the rail, and settles within
about 12 clocks with one overshoot of at most 20 mV; it does not ring. The
transistors' bitstream gives its first zero after the overload on the same
clock as the model's at ff_hot and one clock later at ss_cold.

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
| e959cf1, OTA2 as schematic, conversion | 1 to 5 | 72.70 | 72.66 | 72.61 | 72.34 |
| e959cf1, OTA2 as schematic, conversion | 6 to 10 | 72.71 | 72.77 | 72.66 | 72.47 |
| e959cf1, OTA2 as schematic, trimmed | 1 to 5 | 72.43 | 72.48 | 72.07 | 71.94 |
| e959cf1, OTA2 as schematic, trimmed | 6 to 10 | 72.41 | 72.59 | 72.12 | 71.88 |
| 0150b20, OTA2 drawn, conversion (row model_sndr, CI) | 1 to 5 | 72.70 | 72.75 | 72.55 | 72.42 |
| 0150b20, OTA2 drawn, trimmed (CI) | 1 to 5 | 72.43 | 72.55 | 72.11 | 72.01 |

Before the chopper the trimmed modulator met 72 dB with one seed set and
missed it with the other at ss_hot, so the row could not be held in that
mode. In the conversion mode the worst corner, ff_hot, keeps 0.34 dB or more
over the row with both seed sets, and 0.42 dB with OTA2 drawn; the second
seed set was not run on the drawn OTA2. The trimmed mode reads 0.12 and 0.26 dB
lower at ff_hot than before the chopper; the cause was not separated.

## Layout

![OTA1 layout](doc/ota1_layout.png)

`layout/ota1.py` draws OTA1 with the kit's PCells (`make layout`, into
`build/gds/ota1.gds`); `make layout-plot` redraws the picture above. The cell
is 183.8 um by 221.0 um. The input pair and the half-size replica pair are
placed as a common-centroid quad of single fingers with a shorted dummy at
each end. The input chopper's four switches sit in their own row under the
quad, in the order dummy, xcip, xcxn, xcxp, xcin, dummy, mirrored about the
quad's axis with the straight switches outside and the crossed ones inside,
each centred between two of the quad's gate connections, and with equal
lengths of gate and input track on both sides (29.2 and 28.9 fF extracted on
the two gate nets). The output chopper's PMOS stand between the output
devices and its NMOS in the row above, in mirrored pairs. The sinks and the
replica diode share one row with dummies, and the output stage and its
cascodes are mirrored pairs. The CMFB integral path sits in the left column
beside the CMFB mirrors. Each NMOS row has a row of substrate ties below or
above it. The Miller, zero, CMFB lead and integrating capacitors and the zero
resistors run across the top, and the four CMFB sense resistors are eight
straight 125 um rppd segments each, down the right side beside their two
500 um taps. Nets leave the rows on Metal2 to vertical Metal3 trunks in a
central channel, and every port and the pair's two gate nets are labelled in
the top cell.

`signoff run signoff/ota1.toml` signs OTA1 off alone: zero errors in the
kit's DRC deck, an LVS match (53 devices, 16 ports), 1232 fF of extracted
wiring capacitance, and the phase margin into its integrating load on the
extracted netlist (65.7, 71.2, 70.9 and 59.3 degrees at tt, ss_cold, ss_hot
and ff_hot, the worse of the chopper straight and swapped), with both layout
faults caught (a run of this revision while it was built,
`signoff run signoff/ota1.toml -j 2`, and the CI run). `make layout-rules`
measures two of the kit's rules on the drawing with `tools/rule_figures.py`:

| Figure | Rule | Drawn OTA1 |
|---|---|---|
| Largest distance from N+ outside an N-well to a substrate tie (LU.b) | at most 20 um | 12.4 um |
| Smallest space beside Metal1 wider than 0.3 um | at least 0.22 um | 1.91 um |
| Smallest space beside Metal2 wider than 0.39 um | at least 0.24 um | 0.83 um |
| Smallest space beside Metal5 wider than 0.39 um | at least 0.24 um | 2.0 um |
| Smallest space beside Metal5 wider and longer than 10 um | at least 0.6 um | 2.0 um |

Metal3, Metal4 and TopMetal2 carry no line wide enough to fall in a class.

![OTA2 layout](doc/ota2_layout.png) ![comparator layout](doc/comparator_layout.png)

`layout/ota2.py` draws OTA2, 58.6 um by 108.5 um. Its input pair is a
common-centroid row of four 1 um fingers (xi1, xi2, xi2, xi1) with a dummy at
each end; the sinks are interleaved, and the bias, tail, CMFB, load and output
pairs are mirrored about their rows' axis, each row with end dummies and its
own tie row. The Miller capacitors and the two-segment rppd zero resistors sit
above the transistor rows. `layout/comparator.py` draws the comparator,
39.7 um by 30.2 um. The matched pairs (input pair, the four latch devices,
the resets and the two halves of the tail) sit at mirrored places in one row,
but the second half is the first turned by 180 degrees, so that the two latch
nodes are wired alike (design notes, Latch nodes of the drawn comparator).
`make layout` draws all three blocks and `make layout-plot` redraws the three
pictures (`layout/plot.py`).

| Figure | OTA2 | Comparator |
|---|---|---|
| DRC errors in the kit's deck | 0 | 0 |
| LVS | match, 30 devices | match |
| Extracted wiring capacitance | 177.7 fF | |
| Area | 6359 um2 | 1198.5 um2 |
| LU.b, largest distance to a tie | 7.78 um | 5.69 um |
| Smallest space beside wide Metal1, Metal2 | 10.54, 0.83 um | 9.64, 0.43 um |
| Own row on the extracted block | ota2_pm 75.8 deg worst (ff_hot), at least 55 | bs_valid 14.8 ns worst (ss_hot), at most 40 |

Each has its own configuration of kind analog, `signoff/ota2.toml` with the
locked OTA2 limits and `signoff/comparator.toml` with the project's own BS
row; both end `SIGNOFF PASS` (`signoff run ... -j 2` while they were built,
and the CI run). On the extracted comparator BS is valid 8.97, 14.38, 14.79
and 7.91 ns after CLK rises at tt, ss_cold, ss_hot and ff_hot (7.31 to
11.82 ns on the schematic), because each latch node carries about 11 fF of
wiring against the 0.5 fF that the schematic had estimated.

The LU.b and spacing figures cannot be signoff rows, because a command bench must read the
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
| `tests/faults/decim_short.patch` | the decimator's registers built one bit short (19 bits) | decim_top (all ones reads -262144), in signoff/modulator.toml |
| `tests/faults/ota2_input_drain.patch` | xi1's drain entered as o1n, so both its fingers strap to the other first-stage output | LVS, in signoff/ota2.toml |
| `tests/faults/comparator_latch_swap.patch` | drain and gate of one latch NMOS exchanged | LVS, in signoff/comparator.toml |

The straight chopper's catch by model_sndr is narrow: in the CI run of 0150b20
the patched copy read 72.43, 72.64, 72.06 and 71.92 dB at tt, ss_cold, ss_hot
and ff_hot, under the row at ff_hot alone. With OTA2 still a schematic it read
72.31, 72.61, 72.09 and 72.07 dB and was not caught (`signoff sim
signoff/modulator.toml model_sine` on a patched copy of e959cf1), because the
trimmed mode's flicker costs only 0.3 to 0.5 dB in the model. chop_suppression
catches the same patch with a wide margin.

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
and the first CMFB. OTA1's testbenches were run again on the schematic with
the choppers (`tools/crossings.sh trim_range ota1_trim ota1_ac ota1_cmfb`),
and ota1_ac once more on the extracted OTA1 at the two crossings that bind
its margin and its unity-gain frequency
(`signoff sim tests/cases/crossings.toml ota1_ac --corner ff_high_cold --at
dcm=0.02`, and ff_wcs_low_hot at dcm=-0.02).
There ota1_cmfb found no operating point at ff, 1.32 V, 0 C with wcs
passives, and it now runs with a 1e13 ohm shunt on every node (design notes,
Output common mode); that crossing was run again alone. One row of the
project's own, the gain at peak swing, is missed at two crossings and listed
in `signoff/pending`. The tightest figures:

| Block, testbench | Crossing | Figure | Limit |
|---|---|---|---|
| bias, bias_startup | ss_cold (ss, 1.08 V, 0 C) | 1.05 us | at most 5 us |
| OTA1, ota1_ac | ff, 1.32 V, 0 C, bcs, input common mode +20 mV | 55.8 deg phase margin (51.4 extracted, missed) | at least 55 deg |
| OTA1, ota1_ac | ff, 1.08 V, 105 C, wcs, input common mode -20 mV | 15.2 MHz (15.1 extracted) | at least 15 MHz |
| OTA1, ota1_ac | ss_hot, input common mode -20 mV | 15.4 MHz | at least 15 MHz |
| OTA1, ota1_ac | ss, 1.08 V, 105 C, bcs, input common mode +20 mV | 57.7 dB at +-0.41 V (missed) | at least 60 dB |
| OTA1, ota1_ac | ff, 1.08 V, 105 C, bcs, input common mode +20 mV | 59.5 dB at +-0.41 V (missed) | at least 60 dB |
| OTA1, ota1_ac, 16 samples | ss, 1.08 V, 105 C, bcs, input common mode +20 mV | -24.3 to +7.8 mV output common mode | within +-30 mV |
| OTA1, ota1_cmfb | ff, 1.32 V, 0 C, wcs | 53.4 deg | at least 45 deg |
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
| `make layout` | draws OTA1, OTA2 and the comparator into `build/gds/` |
| `make layout-rules` | LU.b and wide-metal spacing measured on the drawing, failing on a broken rule |
| `make layout-plot` | redraws the three layout pictures in `doc/` |
| `make signoff` | `signoff run signoff/modulator.toml`, every row at every corner |
| `make comparator` | comparator decision delay at ss_cold |
| `make crossings` | each block's shortest testbench at the corner crossings, then the whole modulator at ff, 1.08 V, 105 C |
| `make sar` | the trim search testbench on the model (sar_bench) and its reset test (sar_reset) |
| `make decim` | the decimator testbench, the model's bitstreams through the whole logic (decim_bench) |
| `make flow` | the stock OpenROAD flow on the whole logic (trim search, chop divider and decimator) into `build/flow`, with its DRC and slack figures |
| `make model-seeds` | model_sine at the four corners, then its tones in both modes with a second seed set |
| `make trimmed` | mod_dc25 in the trimmed mode at ss_cold, ss_hot and ff_hot, outside CI |
| `make overload` | the whole modulator at 1.3 times full scale for 64 clocks, then +25%, at ss_cold and ff_hot, outside CI (mod_overload) |
| `make model-records` | model_sine at tt, then the model's SNDR against input and its overload recovery, into `doc/model_records.csv` |
| `make plots` | the model's spectrum, OTA1's gain and phase and its offset against trim code, from fresh runs, and the decimator's response, into `doc/` |
| `make model-verilator` | the model built by Verilator, compared bit for bit with Icarus in both modes (also run by `make test`) |

`.ci/run` installs pytest and the klayout module, runs `make test`, draws OTA1
and checks its layout rules, runs `signoff run` on both configurations in
`signoff/` at the same time, and prints their reports, `signoff/pending`, the
core count, the wall time and the CPU total. `signoff/modulator.toml` holds
every locked row and the project's own rows; `signoff/ota1.toml` signs the
drawn OTA1 off alone, with DRC, LVS and its extracted phase margin.

CI time on this machine (8 cores; `.ci/run` prints the wall time and the CPU
total of its children):

| Revision | What runs | Wall | CPU |
|---|---|---|---|
| 053d2a2, before the chopper | five transients, model_agree sharing mod_dc25's; 2^16-clock model records | 2484 s | 175.8 min |
| e959cf1, the chopper | five transients at chgtol 5e-14 with a second run after a stop; chop_offset; 2^20-clock records in two modes; three chopper faults | 5384 s (machine of the CI record) | 307.9 min |
| 0150b20, drawn OTA2 and comparator, decimator | five transients at 1e-14 throughout, four configurations, eight faults in the modulator's | 6274 s | 454.0 min |

The run of 053d2a2 was started with `nice -n 10` while other simulations of
this session shared the machine (load 8 to 12), so its wall time is long.
The run of 0150b20 shared the machine with three trimmed-mode transients
for its first hour and with a second CI run for its last hour and a quarter
(load 13 to 17), so neither its wall time nor its CPU total is a clean
figure; its five transients took 47 CPU-min each, its spec check 4723 s and
its faults 1530 s. CI runs the tests beside sign-off, and the five
whole-modulator transients, which signoff starts about 20 minutes into the
run, and then the faults set the wall time. signoff fills its slots in row
order, and the transients' rows follow the mismatch rows, so `.ci/run` gives
signoff two slots more than cores, which lets all five start in the first
wave.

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
| `rtl/` | the logic: trim search, chop divider, sinc3 decimator and the top that holds them |
| `tb/` | the trim search and decimator testbenches, the reset test of the whole logic, and the search on the model that trim_agree runs (Icarus) |
| `flow/` | the OpenROAD flow configuration, constraints and timing script of the logic |
| `benches/` | plain ngspice decks named after the bench of each locked row, and the includes of the whole-modulator command benches |
| `layout/` | the layout scripts of OTA1, OTA2 and the comparator, and their plot generator |
| `tools/` | the whole-modulator driver, measurement scripts, the crossings script, and their tests |
| `tests/` | planted faults (`tests/faults`) and the crossings configuration (`tests/cases`) |
| `signoff/` | both sign-off configurations, the copies of the locked limits and the open items |
| `model/` | the real-number model of the loop and its stream and overload testbenches |
| `doc/` | the datasheet, design review, design notes, the trim search logic, the noise attempts kept as records, the model records and the plots |

## CPU time

mod_dc25 and mod_dcm50 are command benches (`tools/model_run.py modulator`,
with the transient in `tools/modulator_run.py`). Each run first takes the
model's parameters from the block decks, applies the DC trim rule of the OTA1
trim testbenches (`benches/ota1_search.inc`) to bias, OTA1 and the trim DAC at
operating points, then runs the whole-modulator transient (supply ramp, 32
clocks of reset, 289 counted and settling clocks) with the code it found,
counts the ones, and runs the model from the same release of RSTI. The
transient keeps ngspice's chgtol of 1e-14 from start to end (design notes,
Time step stops with the choppers). The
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
small switching devices' charges lie under chgtol. Before the choppers the
decks raised chgtol from 1e-14 to 5e-14 from 100 ns after the release of
RSTI. Run side by side with the deck before it at tt, ss_cold, ss_hot and
ff_hot (mod_dc25), at tt (mod_dcm50) and at the crossing ff, 1.08 V, 105 C,
that gave the same bitstream over all 289 clocks and the same power within
0.02%, at 0.70 to 0.78 of the CPU (design notes, Transient CPU time), and a
run took 15 to 19 CPU minutes on this machine.
reltol 3e-4 from the same point stopped on a time step too small at all four
corners there, and trapezoidal integration or abstol 1e-10 saved 3 to 6% in a
short copy, so neither was taken.

With the choppers in place the raised chgtol stopped now and then on a time
step too small at a rising clock edge, and the bench then ran the whole
transient again at 1e-14, which doubled its wall time. The decks now keep
1e-14 throughout. Side by side on this machine at tt (mod_dc25, started
together, load 5 to 6 on 8 cores, user time of `signoff sim`):

| Deck | Result | CPU |
|---|---|---|
| e959cf1, chgtol 5e-14 after the release, a second run at 1e-14 after a stop | stopped at 109.4 us (node clk) after 28 CPU-min; the second run was ended by signoff's 60-minute limit of that revision | over 50 min |
| the deck of 0150b20, chgtol 1e-14 throughout, OTA2 and the comparator as schematics | 0.00 %FS, 305.74 uW, model difference 0, lag 0 | 42.8 min |

Where the raised chgtol does not stop, it took about 0.75 of the CPU of the
present deck, so the change costs about a third more there and saves the
rerun where it stops. The benches' limit is now 120 minutes. With the drawn
OTA2 and comparator the five transients of the CI run of 0150b20 took about
47 CPU-min each, against the plan's 12, and the item stays in
`signoff/pending`.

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
