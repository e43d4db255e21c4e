Trim search logic
=================

``trim_search`` (``rtl/trim_search.sv``) finds OTA1's trim code in
production. It is a successive approximation on the sign of the offset, with
the modulator itself as the comparator: for each trial code the loop runs as
an incremental converter with zero input, and the logic keeps the trial bit
while the estimate says that the offset at that code is still positive. It
is clocked on the rising edge of CLK and holds a few counters and registers.

It sits in the logic top ``modulator_logic`` (``rtl/modulator_logic.sv``)
beside the chop divider (``rtl/chop_divider.sv``), which drives CHOP in the
conversion mode. The divider is a 6-bit counter cleared asynchronously by the
RSTI that the search drives, and CHOP is its top bit. Counting the first
rising edge that samples RSTI low as edge 1, CHOP rises at edge 32 and
toggles every 32 edges. The top holds CHOP low until done, because the
search runs in the trimmed mode, so CHOP first rises 32 clocks after done
does. Synthesis gives 79 flip-flops for the whole top, with the search's
state recoded one-hot.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - clk
     - input
     - CLK of the modulator, 2.56 MHz
   * - rst_n
     - input
     - low resets the search; asserted asynchronously, released through a
       two-stage synchroniser
   * - bs
     - input
     - BS of the modulator, sampled on the rising edge
   * - trim[5:0]
     - output
     - TRIM of the modulator; the result once done is high
   * - cal
     - output
     - CAL, high from the first trial until done
   * - rsti
     - output
     - RSTI, high in reset and between trials
   * - chop
     - output
     - CHOP, low until done, then toggled every 32 clocks (top only)
   * - done
     - output
     - high once the code is found, until the next reset

Sequence
--------

While rst_n is low the outputs take their reset values: RSTI high, CAL and
done low, and TRIM at the reset code 100000. Every output is a register, so
TRIM, CAL and RSTI change only just after a rising edge.

.. list-table::
   :header-rows: 1

   * - Step
     - Rising edges
     - RSTI
     - CAL
     - TRIM
   * - synchroniser, after rst_n rises
     - 2
     - high
     - low
     - 100000
   * - hold
     - 32
     - high
     - low
     - 100000
   * - settle, for each trial
     - 4
     - high
     - high
     - kept bits and the trial bit
   * - count
     - 4096
     - low
     - high
     - trial code
   * - decide
     - 1
     - high
     - high
     - trial code
   * - done
     - until reset
     - low
     - low
     - result

The trials run from bit 5 down to bit 0, starting from 000000, so the first
trial code is the reset code. RSTI falls on the last rising edge of the
settle step. BS sampled at the next rising edge is the first counted clock:
it was decided while the integrators were still in reset. Over the 4096
counted clocks, with y = +1 for BS high and -1 for BS low, the logic
accumulates S1, the sum of y, and S2, the sum of S1 taken before each clock's
y is added. RSTI rises again on the edge that takes the last y. On the decide
edge the trial bit is kept if S2 + 2·S1 is negative, which is the loop
seeing a negative input, so a positive offset at the trial code. The next
trial code is applied on the same edge.

A whole search takes 24,640 clocks from the release of rst_n, or 9.63 ms.
The tester asserts rst_n after any stop of CLK and releases it with CLK
running, so a restarted search again holds RSTI for 34 running clocks before
its first count, and the integrators recover their common mode.

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Holds
   * - sync
     - 2
     - reset synchroniser
   * - state
     - 2
     - hold, settle, count or decide
   * - count
     - 12
     - clocks in the present step
   * - trial
     - 6
     - one-hot trial bit
   * - trim
     - 6
     - kept bits and trial bit, then the result
   * - s1
     - 14
     - S1, signed, up to ±4096
   * - s2
     - 25
     - S2, signed, up to about ±8.4e6
   * - rsti, cal, done, finished
     - 4
     - outputs and the end of the search

Testbench
---------

``tb/sar_bench.sv`` runs the logic against the real-number model of the
modulator with its noise and OTA2's offset off (``+noise=0``). Each case
writes a table of offsets with CAL high into the model, runs a search, and
compares TRIM at done with the code that the same binary rule picks on the
table (keep the trial bit while the table's offset at the trial code is
positive). The tables are linear, ``v0 - step·(code - 32) + step/2`` (the CAL
half step raises the offset by half a step), or have uneven steps between
0.55 and 1.15 mV.

.. list-table::
   :header-rows: 1

   * - Cases
     - Tables
   * - 7
     - offsets across the span (0, +10.3, -17.6, +24.6 and -26.0 mV at
       0.85 mV a step, -12.1 mV at 0.68 mV and +19.4 mV at 1.1 mV)
   * - 6
     - the offset at trial code 100000, 010110 or 101011 set 50 uV above and
       below zero, which puts bit 5, 1 or 0 on the boundary
   * - 2
     - +40 and -40 mV, beyond the span, which must give 111111 and 000000
   * - 2
     - uneven steps, with offsets of +3.1 and -8.3 mV at the reset code
   * - 1
     - CLK stopped for 50 us during the third trial, rst_n asserted while it
       is stopped, CLK restarted and rst_n released 8 clocks later
   * - 2
     - CHOP left toggling into the model through the whole search (+10.3 mV,
       and trial code 010110 at -50 uV), which CAL must hold straight

A monitor reads the pins alone. It checks that RSTI stays high for at least
32 rising edges from the release of rst_n to the first trial, and for at
least 4 edges with each trial code before it falls; that RSTI falls within
an eighth of a period of a rising edge; that each count window spans exactly
4096 rising edges from the first edge after RSTI falls, with TRIM steady;
that its own S2 + 2·S1 over that window agrees with the table's sign at the
trial code; that the logic applies the trial codes and the result that its
decisions imply; and that the outputs take their reset values at once when
rst_n is asserted with CLK stopped. It also checks that CHOP stays low
through the search and with CLK stopped in reset, and follows the divider's
pattern for 130 clocks after done. A case fails on any of these. The bench
prints a line for each case, then ``cases`` and ``failures``.

``tb/sar_reset.sv`` starts with the flip-flops unknown, asserts rst_n for 8
clocks, releases it, runs a whole search on a fixed pseudo-random BS, then
asserts rst_n again with CLK stopped and restarts, on the logic top. It samples the ten output
bits on every falling edge and 5 ns after every rising edge from the first
assertion of rst_n, and prints ``unknown_outputs``, the number of output bits
that were ever x or z. It fails outright if done is never reached.

Flow
----

``tools/sar_flow.sh`` runs the stock OpenROAD flow on the logic top on one core (platform
ihp-sg13g2, ``flow/config.mk``) into ``build/flow``, or into the bench's own
folder under signoff, then the flow's KLayout rule check on the final GDS, and
times the routed design with the extracted parasitics once with the slow
Liberty and once with the fast one, each alone (``flow/sta.tcl``).
``tools/flow_figures.py`` reads the figures from those reports.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
   * - clock
     - 390.625 ns (2.56 MHz), 0.2 ns uncertainty
   * - on-chip variation
     - set_timing_derate -early 0.95 and -late 1.05
   * - bs
     - input delay 40 ns at most and 0 at least
   * - rst_n
     - false path, because it is asynchronous and synchronised
   * - trim, cal, rsti, chop, done
     - output delay of half a period, so that they settle before CLK falls
       and p2 starts; 20 fF load

The flow repairs at both corners (CORNERS = slow fast). The kit's fanout
limit of 8 also binds the clock tree, so CTS_CLUSTER_SIZE is 8. The routing
tracks are put on the cells' own grid and the global router's layer
adjustment is 0.3, which shortens routing. Only plain filler cells are
placed, because the decap cells break M1.b.

``drc_violations`` adds the detailed router's violations to the KLayout
markers of every rule except the whole-die density and coverage rules
(AFil, GFil, Mn.j/k, MnFil.h/k, TM1.c/d, TM2.c/d). Those rules hold for a
filled chip, and the macro is filled with the chip around it; they are
printed apart as ``drc_density_markers``. The kit's larger deck
(sg13g2_maximal) was run once on the same GDS by hand and also gave only
these 15 density markers.

.. list-table::
   :header-rows: 1

   * - Figure
     - Last run
   * - DRC violations (density markers apart)
     - 0 (15)
   * - derate
     - 5%
   * - setup slack, slow and fast
     - 193.957 and 194.608 ns
   * - hold slack, slow and fast
     - 0.508 and 0.086 ns
   * - area after synthesis
     - 10,414 um2
   * - run time on one core
     - about 3 minutes of wall time and 3 CPU minutes

The setup slack is set by the half-period output delay (its worst path runs
from done to chop). The hold slack at the fast corner is that of a search
register, against the 0.2 ns uncertainty and
the 5% derate. The flow's ``make lvs`` fails as installed and is not run.

Planted fault
-------------

``tests/faults/trim_search_count.patch`` registers BS once more before the
accumulators, so every count window slips one clock early. sar_bench then
fails 7 of its 20 cases: the three with a trial offset 50 uV below zero, the
same case with CHOP running, and three tables whose smallest trial offset is
75 to 200 uV.
