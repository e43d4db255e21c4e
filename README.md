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

## Results

Every figure below comes from the transistor schematic (no block is drawn
yet) in ngspice, as printed by `signoff sim signoff/modulator.toml BENCH
--corner CORNER` on this tree. No figure here comes from the model or from an
extracted layout: the model and the OTA1 layout are not built yet.

RESULTS_TABLE

Open items, with their reasons, are in `signoff/pending`, which CI prints.
The design failures met on the way are in `doc/design_notes.rst`, and the
review of the plan is in `doc/design_review.rst`.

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

CPU_TABLE
