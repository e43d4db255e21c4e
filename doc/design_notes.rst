Design notes
============

Each entry is a failure met while the first transistor cut was built, with its
cause and the fix that is now in the circuit or bench. Figures are from the
schematic, run with ``signoff sim`` at the corner named.

Bias generator
--------------

Output current spread
   A plain copy of the constant-gm core current moved from -25% to +57% over
   the corners (ff_hot alone gave +26% from temperature and +11% from the low
   rppd corner). Each output now mixes about 1.4 uA of core current with
   3.6 uA from a branch that puts an NMOS gate-source voltage across rppd. The
   spread is -4% to +11%.

Supply sensitivity of the core
   The drain-source voltage of the wide core device followed VDD, so the core
   current moved about 4% per 0.12 V. An NMOS cascode on that side, gated from
   the gate-source branch, brought it to 0.8%.

Start-up current
   A single W = 0.15 um, L = 10 um pull-up drew 0.6 to 0.9 uA after start-up.
   A stack of four devices gated by the NMOS bias line draws 27 to 136 nA.

First OTA and trim DAC
----------------------

Systematic offset at the reset code
   The first trim DAC built each binary bit as one wide device, and the
   narrow-width effect broke the binary weighting, leaving 2.2 mV of offset at
   code 100000. Every bit is now built from 0.5 um unit fingers.

Common-mode loop unstable in p1
   The small-signal ratio of the common-mode sinks ran about 14% below their
   DC ratio, because they sit near the edge of saturation. That left net
   positive common-mode feedback through Ci1 while the summing nodes float.
   The sinks are now 1.245 times the replica diode, which also supplies the
   trim DAC's share, and the CMFB mirror into CMG is weaker (times 3).

Low DC gain
   With a plain NMOS current sink under the output stage the gain was only
   60 dB. The sink is cascoded from IBC, for 68.9 dB at tt.

Gain at peak swing at the crossings
   The cascoded sink under the output stage leaves saturation below about
   0.45 V at the hot corners, so the gain at +-0.41 V differential output is
   only 0.4 dB over its 60 dB row at ss_hot. At the crossings (schematic) it
   falls to 57.1 dB at ss, 1.08 V, 105 C with bcs passives and to 59.2 dB at
   ff, 1.08 V, 105 C, both with the input common mode at VCMI1 + 20 mV.
   Three changes were tried on the schematic with ota1_ac, before the CMFB
   gained its integral path, when the figures were 58.1 and 59.9 dB at those
   crossings with the nominal input common mode. A wider cascode
   gate diode (xm9 at 0.7 um) alone gave 58.9 dB. The sinks and the IB
   diode at twice the width, for a lower saturation voltage at the same
   current, gave 58.2 dB. Both together reached 59.97 and 60.3 dB at the two
   crossings, but took the unity-gain frequency at ss_hot from 17.6 to
   16.4 MHz, leaving no room for the input common mode at VCMI1 - 20 mV, and
   moved the output common mode 10 mV up. None was kept, and the crossings stay listed in
   ``signoff/pending``.

Trim step too large
   The step was 1.02 mV at tt. A 28-unit reference diode in the DAC brings it
   to 0.90 mV. The step still spreads from 0.71 mV (ss_cold) to 1.37 mV
   (ff_hot), because the input-pair current follows the constant-gm bias and
   moves 1.9 times over the corners.

Trim step spread over corners
   With the unit current copied from CMG, the step followed the pair's
   gm/ID: 0.74 mV at ss_cold and 1.34 mV at ff_hot (trim_range, extracted
   OTA1), a ratio of 1.81, while a 20 mV span at ss_cold and 1.1 mV at ff_hot
   allow 1.71. The bias holds gm1 within 0.225 to 0.280 mS over the corners
   while the pair current moves from 17.9 to 34.6 uA, so any copy of the pair
   current carries its gm/ID spread into the step. Five attempts were made
   on the schematic of the trim DAC with the extracted OTA1, and their
   netlists up to the fourth are kept in ``doc/attempts``.

   1. The copy was degenerated with rppd (7.5/1.5 um, 42 kohm). The
      degeneration subtracts a gate-source difference that grows with
      temperature, and rppd is 10% low at ff, so the ratio fell only to 1.73
      over a sweep of copy width and resistor length. The best point gave
      1.147 mV at ff_hot and 20.3 mV of span at ss_cold.
   2. The unit current was made a gate-source voltage at a nearly flat
      density over rppd (a follower and 225 um of rppd), which follows gm1.
      The step became flat (0.82 to 0.89 mV), but the trimmed offset reached
      1.04 mV at ss_cold, limited by the mismatch of the 0.5 x 10 um units at
      the 32 to 31 transition.
   3. Units of 1 x 20 um (four times the area) brought the trimmed offset to
      within 0.43 mV. The DAC's standing current of 64 units, part of OTA1's
      common-mode balance, no longer followed the pair current, so the
      output common mode moved by -185 mV and the gain at peak swing fell to
      52.6 dB at ff_hot.
   4. A fill sink copied from CMG restored the share within 1%, but its node
      held a pole below 1 MHz inside the CMFB loop, and ota1_cmfb's margin
      fell to 23.6 degrees at ff_hot (42.6 at tt).
   5. The drawn share path is kept (the CMG copy into 28 units, 32 units on
      each side, unswitched), and the switched cells take the flat current
      of attempt 2 through cascodes. Their standing current is returned to
      each side by PMOS mirrors from a replica under the same cascode. A
      return mirrored straight from the reference diode had left up to
      0.8 uA uncancelled, because the cells carry 7% more at the XP voltage
      than at their diode, and moved the output common mode by 27 mV.

   Attempt 5 is built. In the last CI run (trim_range, ota1_trim and
   ota1_drift with the extracted OTA1) the step is 0.84 to 0.94 mV over the
   four corners, the spans are at least 25.9 mV, the trimmed offset stays
   within 0.51 mV over 16 samples, and the drift within 2.2 uV/C instead of
   5.3. In the attempt's own runs, before the CMFB integral path, ota1_cmfb
   moved by less than 0.6 degrees. The price is two more current sources on
   each first-stage output: the sampled white noise rises 12 to 17% and the
   flicker noise 2 to 4%, both rows that were already missed, the supply
   current rises about 20 uA, and the worst CMRR sample at tt fell from 45.0
   to 42.4 dB in those runs. The noise added is about 0.2e-10 V2 at ff_hot,
   worth about 0.03 dB of SNDR at the 72 dB noise total. Cells that carry
   current only for the bits set away from the reset code would cut it.

Direction of the CAL half step
   With the half step pushing the same way as a higher code, the rule "keep
   the bit while the offset is still positive" landed one code high, and the
   trimmed offset at tt came out at 0.57 to 1.30 mV. The half unit now sinks
   from XN, which raises the offset by half a step during the search, so the
   search rounds. The residual is within half a step at every corner.

Output common mode
   The current-compared CMFB had about 12 uA/V of DC gain at each first-stage
   output, so the output common mode sat 26 mV above VCM at tt and spread
   from -42 to +55 mV over 16 samples (extracted), and a mirror offset in the
   CMFB came back 4 to 5 times at the output. Four attempts were made on the
   schematic; the netlists of the first three are kept in ``doc/attempts``.

   1. The CMFB mirror was doubled to six times, with larger diodes and flip
      mirror, and the lead capacitors swept from 0.15 to 0.9 pF. The spread
      fell only to -21 to +49 mV, the CMFB cost 9 uA, and the larger gain moved
      the p1 crossover to where the return through Ci1 has used up the
      phase, leaving 38 degrees at ff_hot.
   2. An NMOS pair comparing the sense midpoint with VCM met +-30 mV, but the
      same extra gain near 1 to 2 MHz cut the p1 margin to 45 degrees at tt,
      and ota1_cmfb found no operating point at ss_hot and ff_hot.
   3. The proportional path was kept at its old gain, and a slow integral
      path (a PMOS pair at 0.1 uA into a 0.6 pF MIM capacitor, driving a
      small sink at CMG) nulls the static error current. The pair compared
      taps made by splitting each 508 kohm resistor in two, which halved the
      differential load and cost 2.5 dB of gain, and the gain at peak swing
      fell to 59.1 dB at ss_hot.
   4. The sense and reference resistors stay whole, and 254 kohm taps to the
      diodes give the integral pair its inputs halfway down, where its own
      offset returns about 1.7 times at the output instead of 5 times. The
      CMFB mirror is resized for the halved sense current.

   Attempt 4 is built and drawn. In the last CI run (ota1_ac and ota1_cmfb
   on the extracted OTA1) the output common mode stays within -1.0 to
   +10.2 mV over 16 samples at the four corners, the CMFB margin is 58.7 to
   90.3 degrees, the return stays within +-0.007, and the worst CMRR sample
   at tt is 40.7 dB. The integrating capacitor must be MIM, because a MOS
   gate there leaks about 15 nA at ff_hot against the 50 nA pair and offsets
   it by 10 mV. The common-mode loop is conditionally stable: in the
   attempt's own loop-gain runs its phase dips to about -169 degrees near
   60 kHz, where the loop gain is about 31 dB. The area grows 17% and the
   gain at peak swing at ss_hot falls from 61.0 to 60.4 dB (last CI run),
   because the outputs now sit near VCM rather than 10 mV below it.
   With the pair in the CMFB, ngspice's operating point in ota1_cmfb fails
   for some neighbouring sizes (xm26 at 1.5 um fails at ff_hot) and, for the
   built sizes, at ff, 1.32 V, 0 C with wcs passives, where gmin and source
   stepping both give up. A shunt of 1e13 ohm on every node
   (``.option rshunt``) always found the operating point, so the testbench
   carries it. Any resize of the integral path must be followed by
   ota1_cmfb at every corner and crossing.

Testbench artefacts
   Reading the common-mode loop gain at the outputs picked up gate-drain
   feedthrough and showed a false late peak, so ota1_cmfb reads the
   driving-point impedance at XP and XN. A deck with four OTA copies did not
   converge at its operating point, so the bench uses two loop copies and a
   probe copy, with the same DC wiring in both phases.

Two layout builds at once
   In one CI run (clean clone of the model and logic revision) the build of
   the planted tie-row fault failed in the kit's PCell library with a missing
   ``/tmp/pnpMPA_code_pre.py``, so the fault counted as not caught. The
   library writes each preprocessed PCell module to the temporary folder
   under a fixed name, loads it and deletes it, and signoff builds both OTA1
   layout faults at once. ``make layout`` and ``make layout-plot`` now give
   klayout a temporary folder inside the tree (``build/tmp``). Fifteen pairs
   of builds started together in two clones before the change all passed, so
   the race is rare; the fix was chosen by reading the library's code.

First OTA noise
---------------

Noise of the first build
   ``ota1_noise`` (``.noise`` on OTA1 in its integrating load, an estimate,
   because ngspice has no periodic noise analysis) gives 2.7e-10 V2 of flicker
   noise in band at tt and 4.3e-10 V2 at ff_hot, and 1.0e-10 to 1.3e-10 V2 of
   sampled white noise, against the 0.7e-10 and 0.8e-10 V2 that the loop leaves
   OTA1. Nearly all of it comes from the common-mode sinks xm4p and xm4n. They
   are small (29 um2), carry the whole pair current, and have about 0.8 of the
   input pair's transconductance, so their thermal noise also doubles the white
   density of the pair alone. Four attempts to quiet them were made on the
   schematic and are listed below. None met every first-OTA row at every
   corner, so the rows ``ota1_flicker`` and ``ota1_sampled`` stay open, and OTA1
   was drawn as it stands. The netlists of attempts 2 to 4 are kept in
   ``doc/attempts``. The figures of the attempts come from a scratch copy of
   the ota1_ac and ota1_cmfb testbenches with nominal Ci1 and Cs1 in the noise
   formula, so they can differ from ``ota1_noise`` by a few percent.

Attempt 1, degenerated sinks
   The replica diode and the sinks were made larger (L = 4 um) and given rppd
   source degeneration of about 0.12 V, and the input pair was made twice as
   wide (L = 3 um) so that its current fell by a third at the same gm. Flicker
   fell to 0.32e-10 V2 at tt and 0.43e-10 V2 at ff_hot, and the sampled noise
   to 0.71e-10 and 0.90e-10 V2. The common-mode loop broke: the degenerated
   diode left CMG a high-impedance node that swung 3 mV per mV of input common
   mode, the replica pair lost 9% of its incremental current to its own output
   conductance, the static return through Ci1 rose to 2.2 to 3.8 at the sink ratio
   nearest balance (1.2), and the CMFB loop had no phase margin. The netlist of this attempt was not kept.

Attempt 2, cascoded pair and replica
   NMOS cascodes gated from IBC were put on the input pair and on the replica,
   so that both see the same drain voltage, and the CMFB mirror into CMG was
   made three times stronger. The return fell to 0.44 to 0.62, but the CMFB
   margin was 7 to 30 degrees, because the large, degenerated CMG node now
   holds a pole inside the CMFB loop. Flicker was 0.70e-10 to 1.08e-10 V2 and
   sampled noise 0.62e-10 to 0.90e-10 V2.

Attempt 3, CMFB at the replica cascode
   The CMFB current was injected at the source of the replica cascode, which
   barely moves, and the sink ratio was set to 1.22. The return came to -0.20
   to 0.23 and the margin in p2 to 64 to 79 degrees, but in p1 it was 53 to
   62 degrees, and only 16 degrees at ff_hot. Flicker (0.70e-10 to 1.08e-10 V2) and sampled noise
   (0.62e-10 to 0.90e-10 V2) were still over at the hot corners, and the
   unity-gain frequency at ss_hot was 15.6 MHz, with no room for the input
   common mode at VCMI1 - 20 mV.

Attempt 4, larger Miller capacitor
   The Miller capacitors went to 2.4 pF with 1.35 times the pair current,
   the zero resistor to 14 um, the sinks to L = 2 um with 0.10 V of
   degeneration at tt, and the CMFB to six times the sense current. Both noise
   figures were met at every corner (flicker 0.41e-10 to 0.66e-10 V2, sampled
   0.36e-10 to 0.52e-10 V2), and the return was 0.15 to 0.19 at tt and
   ss_cold. At the hot corners the diode's gate-source voltage pushed CMG down
   to 0.29 V, the replica cascode was left with about 20 mV across it at ss_hot, the
   return rose to 1.4 to 2.4, the CMFB margin fell to 0 to 15 degrees, and the
   unity-gain frequency at ss_hot was 14.6 MHz.

What the attempts show
   In p1 the summing nodes float and Ci1 returns about 0.78 of any output
   common-mode change to the gates. The pair's common-mode current reaches XP
   at once, while the cancelling sink current comes through CMG with the pole
   gm3/C_CMG. A small model of that loop, with the Miller capacitor as the
   common-mode integrator, has the characteristic equation
   Cc s^2 + (Cc p - 0.78 gm1 + Gcmfb) s + Gcmfb p = 0, so it is stable only
   while the CMG pole p lies above about 0.8 gm1/(2 pi Cc), about 16 MHz here.
   The flicker of the sinks referred to the input grows as k gm3^2/(gm1^2 A3),
   with gm3 the diode's effective transconductance and A3 its area, and the
   pole bound caps A3 at about gm3 Cc/(0.8 gm1 Cox). Together they leave a
   flicker floor that falls only as 1/((gm/ID)1 (VR + 1/(gm/ID)3) Cc), with
   VR the degeneration drop. The noise rows therefore need a larger Miller
   capacitor with gm1 scaled, degeneration of 0.15 to 0.2 V, and a diode
   whose source-drain voltage equals the sinks' at every corner, so that the
   sink ratio, which holds the return near zero, does not move with the
   output stage's gate-source voltage. That last condition is what attempt 4
   missed at the hot corners, and it sets the headroom at 1.08 V.

Chopped first stage
-------------------

Output chopper capacitance
   The first output chopper (NMOS 10 um at L = 0.3 um beside PMOS 10 um at
   0.13 um, two fingers) cost 3.4 deg of phase margin at tt. A plain 1.2 kOhm
   resistor in its place cost 0.1 deg, so the loss was capacitance: 20 fF on
   XP cost 1.2 deg at ff, 1.32 V, 0 C, and on the output stage's gate 0.8 deg,
   because it lowers the pole of the zero resistor with that gate. The output
   chopper is now minimal transmission gates (NMOS 2 um at 0.3 um, PMOS 1 um
   at 0.13 um), 2.0 to 5.0 kOhm over the corners.

Phase margin at the fast cold crossing
   With the chopper in place, the zero resistor alone peaked at 53.4 deg at
   ff, 1.32 V, 0 C, bcs, +20 mV (21 um), and any shorter resistor took the
   unity-gain frequency at ff, 1.08 V, 105 C, wcs, -20 mV under 15 MHz. Four
   other changes were tried on the schematic and not kept: CMFB lead
   capacitors cut to 50 fF (CMFB margin 34.9 deg at ff, 1.32 V, 0 C, wcs),
   the lead capacitors moved across xr3 (CMFB 32 deg), a triode PMOS across
   the zero resistor (worse at every corner from its gate capacitance), and
   the output stage at ten times ib (gain at peak swing 58.9 dB at ss_hot);
   halving the drain junction of xm4 moved the output common mode by
   -236 mV. The output devices xm5p and xm5n are now 0.9 um long instead of
   1 um, which cuts the capacitance of the output stage's gate, and the zero
   resistor stays at 22 um: 55.8 deg at that crossing on the schematic,
   62.7 deg at ff_hot. Extracted, the same crossing gives 51.4 deg
   (``signoff sim tests/cases/crossings.toml ota1_ac --corner ff_high_cold
   --at dcm=0.02``), which is listed; ff_hot gives 59.3 deg.

CMFB testbench without a differential operating point
   With the chopper in place the DC sweep of ota1_cmfb stopped on a time step
   too small, because the common-mode loop copies left the differential mode
   without an operating point of its own. The gates' 1e8 ohm DC resistors now
   also feed the differential output back at DC; on the circuit without the
   chopper the figures did not move.

CMRR and the order of the devices
   ota1_cmrr read 39.4 dB in one of 16 samples at tt with the chopper devices
   listed first in the subcircuit. The same draw gave 39.4 dB with every
   switch shorted, so the cause was the reshuffled mismatch draws, not the
   chopper: a device added above moves the draw of every device after it.
   The chopper devices are listed last, and the worst of 16 samples is
   42.5 dB on the schematic.

Chop phase landing in p2
   The chop latch is transparent while p1 is high, so a change of CHOP or CAL
   made late in p1 passes into p2. The first nonoverlap testbench released
   CAL at the falling clock edge, and the choppers swapped at the start of p2.
   The logic moves CHOP and CAL a few ns after a rising edge, and the
   testbench now drives them that way. The hazard is written beside the
   latch.

Chop phase row with no unit prefix
   The first row on the chop phases while CAL is high took their largest
   excursion in mV (0.013 mV against a limit of 100). signoff read so small
   a figure against that limit as a missing unit prefix and reported it as
   not measured. The row now takes the worst line level as a share of the
   supply (at least 90%), and the excursion is printed beside it.

Wrong operating point at the end codes
   chop_offset read 742 mV for the straight offset at code 000000 in one of
   16 samples at ff_hot on the extracted OTA1, against about 26 mV in every
   other sample, and the suppression fell to 6.3 dB. A fresh operating point
   at that code found a second solution of the servo loop. The end codes are
   now reached by a DC sweep of bit 5 from the neighbouring code, whose last
   point is read (50.8 to 87.4 dB over four samples at ff_hot).

Bitstreams split from the first clock in the conversion mode
   With the choppers in the macro, the tt transient of mod_dc25 differs from
   the model from its first counted bit, and lags -2, 0 and +2 tie over the
   first 64 clocks, although the ones density agrees exactly. The first bit is
   decided while both integrators are shorted, so it turns on residues that
   the model, starting from zero, does not have (Early split of the
   bitstreams at ss_cold). No further change to the reset was tried, and
   model_lag stays listed.

CMRR tail on the extracted OTA1
   ota1_cmrr reads 39.6 dB in one of 16 samples at tt on the extracted OTA1
   with its choppers, and 38.3 dB worst of 64 (3 below 40 dB); the schematic
   gives 42.5 dB worst of 16 and 40.3 dB worst of 64. The extracted netlist
   lists its devices in another order, so its samples are another draw of the
   same spread. With the kit's mm_ok=0 switching mismatch off group by group
   (schematic, 64 samples at tt), the input pair and the common-mode sinks
   each give about 0.30% rms of common-mode to differential conversion, the
   trim DAC 0.06%, and the output stage, CMFB, choppers and replica almost
   none; Pelgrom's law with the kit's coefficients (3.9 mV um NMOS, 2.2 mV um
   PMOS) gives the same for the sinks at gm/ID 8.1. The pair cannot grow,
   because its gate capacitance sets the input chopper's pole. One attempt
   made the sinks 33.6/3 um in four fingers (3.45 times the area at the same
   current): the worst of 64 rose to 41.7 dB extracted, but the CMFB loop
   lost its margin at every corner (-36 to -82 deg) and the phase margin at
   ff_hot fell to 58.0 deg. The sinks are single 19.5 um fingers, wider than
   the kit's 10 um finger limit, and the model raises the threshold of such a
   finger (0.362 V at 19.5 um against 0.351 V at 10 um, tt, L = 1.5 um). Split
   into two legal 8.7 um fingers at the same size, gm4 falls from 220 to
   213 uS and the CMFB margin goes negative too, so the CMFB's balance rests
   on that model effect. The change was not kept; the row is listed, and the
   sinks need their fingers and the CMFB retuned together.

Trimmed mode at ss_hot stops on a time step too small
   The trimmed mode's mod_dc25 at ss_hot (make trimmed) stopped on a time step
   too small at 69.9 us, trouble at node clk, on the rising clock edge of
   counted clock 147; the conversion mode at the same corner ran through.
   With the chop source's edges moved past the end of the run in the trimmed
   mode (they only add breakpoints beside the clock edges there) it stopped
   at 37.1 us, again at node clk on a rising edge, and with a 1e13 ohm shunt
   on every node at 37.5 us (node rsti). With 30 fF on the clock pin, which
   is otherwise driven through 50 ohm into a few femtofarads of gates, it ran
   through (0.00 %FS, 282.11 uW, lag 0). The committed decks keep the clock
   pin as it was, because CI's transients were run that way; the figure at
   ss_hot in the trimmed mode is the one with the pin capacitance.

Time step stops with the choppers
   With the choppers in place the whole-modulator transient stopped on a time
   step too small now and then, a few ns after a rising clock edge, with
   trouble reported at node clk or rsti: in one clean-clone CI run at tt
   (105.5 us) and ss_cold (37.9 us) in the conversion mode, and in a second,
   with 50 fF on every digital pin, at tt in both modes (109.4 us and
   100.4 us), while the other corners ran through. Which run stops moves with
   any change to the deck. The stops all fall after the release of RSTI,
   where chgtol is raised to 5e-14 for speed, and 1e-13 had already stopped at
   tt before the choppers. The bench now runs the whole transient again at
   1e-14 when the first run stops on a time step too small, keeps the first
   run's log, and prints transient_runs. The digital pins keep their 50 fF,
   which stands for the wiring from the logic.

   That rerun made the slowest bench twice as long. Side by side on one
   machine at tt (mod_dc25, conversion mode), the deck with chgtol 5e-14
   after the release stopped at 109.4 us, at a rising clock edge with trouble
   at node clk, after 28 CPU-min, and its second run at 1e-14 had not
   finished when signoff's 60-minute limit ended the bench. A clean-clone CI
   run of that revision took 5384 s. The decks now keep ngspice's chgtol of
   1e-14 from start to end, with no stop and resume at the release; the same
   bench took 42.8 CPU-min (2568 s of user time, 0.0 %FS, 305.74 uW, model
   difference 0, lag 0). That is about 0.6 of the old deck's cost at a corner
   where it stops and about 1.3 times its cost where it does not.

Second OTA
----------

Output common mode
   The output common mode sat 34 mV high, from unequal tail ratios and drain
   voltages in the common-mode loop. Unit tails and a dummy diode bring it
   within 5 mV of VCM.

CMFB tails near triode
   At the ss corners the difference-pair tails of the CMFB were close to
   triode, and the loop margin read 16 degrees optimistic at ss_hot. The tails
   are now W = 3 um, L = 5 um, and the tail node sits at 0.23 to 0.32 V.

Floating node in the AC benches
   The node between Ci2 and Cs2 has no DC path, so the operating point failed
   over silently to a transient one. The fixture gives that node 1 GOhm to
   ground.

Clock generator and comparator
------------------------------

Output transmission gates
   The delay-matching transmission gates of the phase drivers had gate and
   source exchanged, which gave 2.7 ns of skew between a phase and its
   complement. With the pins corrected the skew is 0.035 to 0.058 ns.

Non-overlap gap
   The first gap and early lead came out at 0.8 ns. The delay devices are now
   L = 2.6 um for the gap and L = 1.8 um for the early lead. ss_hot is the slow
   corner and ff near 0 C the fast one.

Latch loading of the StrongARM outputs
   With the NAND set-reset latch directly on the StrongARM outputs, the latch
   state loaded the two nodes unequally, and the comparator gave the same
   answer every clock even at 1 mV. Two inverters per side now isolate the
   latch.

Decision errors at 10 uV
   At reltol = 1e-4 about 15% of 10 uV decisions were wrong with a constant
   input, because the tolerance leaves about 100 uV of error on the latch
   nodes. The comparator testbench runs at reltol = 1e-5, and its input pattern
   repeats decisions of one sign, which an alternating pattern hides.

Latch nodes of the drawn comparator
   The comparator was first drawn with its second half mirrored about the
   axis between the input devices, 18 um by 31 um. Its extracted latch nodes
   differed by 0.8 fF, and BS never changed at the bench's 10 uV inputs; in
   the schematic, 2 aF more on one latch node, or 1 fF of coupling from a
   latch node to the set-reset latch, already turned those decisions. A
   mirrored pair of nets cannot be equal, because both must cross the axis at
   one place. The second half is now the first turned by 180 degrees, so the
   wiring of the two latch nodes is the same, and the BS trunk, which has no
   partner net, is kept more than 8 um from them, where the extraction keeps
   no coupling. The dummy inverter carries a copy of the BS wiring tied to
   VSS. The block grew to 39.7 um by 30.2 um.

Supply current of the clock testbench
   The PMOS gate loads were first tied to the measured supply, so part of their
   charge flowed back into it. They now have a supply of their own.

Whole modulator
---------------

Summing-node reset switch wired wrongly
   The first whole-modulator runs at tt gave a ones-density error of -7.0 %FS
   at both +25% and -50% of full scale, so the error was an offset of about
   -42 mV referred to the input, and it grew with temperature (-27 %FS at
   ff_hot). The integrator-1 step error, taken from the saved integrator
   outputs clock by clock, was a constant -10.3 mV per clock. Removing the
   reset switches from a copy of the deck removed the error. The NMOS that
   shorts the summing nodes had its gate and source exchanged, so it tied one
   summing node to the reset line through a device that was partly on. Its
   terminals are now drain, gate RSTO, source.

Common-mode relaxation of integrator 1 at ff_hot
   With the reset switch mended, the ones density was within 0.8 %FS at tt,
   ss_cold and ss_hot, but -2.34 %FS at ff_hot. The saved summing nodes
   showed their common mode running through a relaxation cycle of about 24
   clocks, between 0.04 V and 0.68 V, against a VCMI1 of 0.31 V, and while it
   was high the integrator steps were wrong by up to 0.18 V. In p1 the
   summing nodes float and Ci1 returns about 0.78 of any output common-mode
   change to the tail-less gates, so the operating point latches once the
   slope of output over gate common mode exceeds about 1.3. A DC sweep with
   the gates driven together gave a slope of 1.35 at ff_hot, rising to 4.8 at
   60 mV above VCMI1. The replica diode xm3 sat 0.28 V below XP, so the
   replica and the sinks saw different drain voltages and the sinks cancelled
   too little of the input-pair current. The diode is now twice as wide, so
   CMG sits near XP at every corner, and the sinks are 1.3 times the diode;
   the slope is now -0.10 to 0.34 over the corners. The small-signal margin of
   ota1_cmfb had hidden the fault (86 degrees at ff_hot), because the positive
   return had cancelled most of the CMFB loop gain. With the return gone the
   CMFB crossed over at 1.39 MHz with 34.9 degrees, and 0.3 pF of phase lead
   across each CMFB sense resistor restores 53.6 degrees. ota1_cmfb now also
   prints the static return through Ci1 (p1_return) and the gate offset at
   which it reaches 1 (p1_latch_mv), and p1_return has a row of its own.

Repeated time points in the bitstream record
   ngspice's wrdata rounds two close time points to the same printed value, so
   the ones-density script refused the record as non-monotonic. The script now
   keeps the later of two equal time points and still refuses time that runs
   backwards.

Power measure
   A ``.meas ... param=`` line that scaled the averaged supply current was
   evaluated a second time after the transient and printed ``failed``. Power is
   now computed in the control section from the averaged current.

Transient CPU time
   A whole-modulator run took 22 to 26 CPU minutes on this machine, against
   the plan's 12. ngspice's own statistics (``rusage all``) on a copy of
   mod_dc25 that stops 48 clocks after the release of RSTI show where the time
   goes. At tt the circuit has 1864 equations, and device evaluation takes 90%
   of the analysis time against 7% for factoring and solving, so the cost
   follows the number of Newton iterations, 187,569 over 50,111 time points,
   of which 13,301 were rejected by the truncation test. No step was cut for
   want of convergence (``itl4=30`` gave the identical run). After the release
   about 460 points are accepted each clock. About 330 of them fall within
   8 ns of a clock edge, in three bursts at about 1, 3 and 6 ns while the logic
   switches, about 50 in the next 22 ns, and about 70 fill the rest of the
   clock at the 5 ns step bound. ff_hot gives the same counts.

   The steps in those bursts are set by small devices whose charges lie under
   ``chgtol`` (1e-14 C), so the truncation test works to that floor rather than
   to reltol. Looser settings from 100 ns after the release were compared on
   the 48-clock copy at tt with a run at ``chgtol=1e-15``, by the integrator
   outputs 1 ns before each rising clock edge. Iterations are for the whole
   copy, whose supply ramp and reset (12.5 us) are unchanged, and the errors
   are the largest over the 48 clocks.

   ============================  ==========  ========  ========
   Setting after the release     Iterations  x1 error  x2 error
   ============================  ==========  ========  ========
   none (present deck)           1.00        5.8 uV    67 uV
   trtol 14                      0.90        3.8 uV    74 uV
   chgtol 3e-14                  0.87        2.3 uV    98 uV
   chgtol 5e-14                  0.83        6.7 uV    152 uV
   chgtol 1e-13                  0.79        6.9 uV    685 uV
   chgtol 5e-14 and trtol 14     0.80        9.4 uV    700 uV
   ============================  ==========  ========  ========

   ``vntol=1e-5`` saved under 1%. A step bound of 10 or 20 ns saved 2 to 3%
   of the iterations, but it can only be set from time zero, and like trtol 14
   from time zero it flipped the first decision after the release. During
   reset the comparator alternates on the shorted x2, and a change of step
   during start-up can shift that alternation by one clock, and with it every
   later bit. The looser setting is therefore applied only after the release.
   ngspice's ``option`` command reaches a resumed analysis only when ``run``
   started it from a ``.tran`` card. After a control-line ``tran`` the resumed
   run kept the old chgtol. Stopping and resuming alone moved x2 by up to
   51 uV over the 48 clocks and kept every bit.

   chgtol 1e-13 stopped on a time step too small at full length at tt
   (59.2 us, node clk), and chgtol 5e-14 with trtol 14 in the short copy at
   ff_hot (16.0 us, clk), so neither was kept. The second run went through
   when only its output was changed (every node saved from 16.005 us), so these
   stops depend on the exact sequence of steps. reltol 3e-4 also stopped at
   node clk. chgtol 1e-13 was not run to the end at the other corners.

   The deck raises chgtol to 5e-14 from 100 ns after the release. Each pair
   below was started together on this machine while other simulations shared
   it, and CPU is the user plus system time of ``signoff sim`` (trim deck and
   transient). Iterations are relative to the present deck, power is in uW,
   and the bitstreams were compared clock by clock over all 289 clocks after
   the release. The crossing is ff, 1.08 V, 105 C with bcs passives and the
   OTA1 schematic, as ``make crossings`` runs it.

   ==================  ==========  =========  ================  ====  ============  ===========  ==================
   Bench and corner    CPU before  CPU after  Iterations after  Ones  Power before  Power after  Clocks that differ
   ==================  ==========  =========  ================  ====  ============  ===========  ==================
   mod_dc25, tt        1301 s      968 s      0.74              160   305.444       305.436      0
   mod_dc25, ss_cold   1533 s      1066 s     0.71              159   241.207       241.201      0
   mod_dc25, ss_hot    1439 s      1062 s     0.75              160   281.787       281.786      0
   mod_dc25, ff_hot    1312 s      991 s      0.77              160   425.750       425.801      0
   mod_dcm50, tt       1448 s      1109 s     0.74              64    305.414       305.407      0
   mod_dc25, crossing  1120 s      877 s      0.76              160   338.258       338.258      0
   ==================  ==========  =========  ================  ====  ============  ===========  ==================

   A run now takes 15 to 19 CPU minutes on this machine, still over the
   plan's 12.

   Three more settings from the same point were run on a second machine,
   each started together with the present deck. reltol 3e-4 (chgtol 5e-14
   kept) stopped on a time step too small at every corner (tt 36.7 us,
   ss_cold 15.6 us, ss_hot 57.6 us, ff_hot 64.1 us), while the present deck
   took 1034 to 1117 CPU seconds there with the ones and power of the table.
   In the 48-clock copy at tt, trapezoidal integration took 0.94 of the
   present deck's CPU (0.93 of its iterations, start-up included) and
   abstol 1e-10 took 0.97, so neither was taken further.

CI over 30 minutes with nine transients
   With the model the CI run held nine whole-modulator transients of about
   17 CPU minutes each. signoff fills its slots in the order of the rows, so
   on 8 cores eight transients ran together and the ninth only after one of
   them had finished. A clean-clone CI run on the second machine took 2508 s
   of wall time and 215.5 CPU minutes. mod_dc25 and model_agree simulate the
   same deck at each corner, and that run gave byte-identical bitstreams for
   the two at all four corners. Within one signoff run they now share it: the
   first to start simulates, and the other waits on a lock and takes its
   bitstream and log. The deck is compared with its includes in place and
   its comments dropped, because the netlist's first line names the bench.
   Each bench run alone still simulates its own transient, and a failed
   transient is not shared. The folder lies in signoff's output folder,
   which every run empties. The waiting runs hold a slot without a core, so
   CI gives signoff four slots more than cores. The next clean-clone CI run
   on the same machine took 1464 s and 146.5 CPU minutes (0.58 and 0.68),
   with the same output from every whole-modulator bench at every corner.
   Three later runs of the same decks took 1703 s, 1841 s and 1649 s,
   because each transient took 15%, 33% and 16% longer on that machine than
   in the first run, with the same output; 1841 s is over the 30 minutes.

Behavioural model
-----------------

First counted bit
   The model first decided 1 when the second integrator sat exactly at zero,
   as it does while RSTI is held. The transistor comparator at tt decides 0
   there, so the model's first counted bit differed from the bitstream of
   mod_dc25 and the two streams only fell in step after four clocks. The
   model now decides 1 only for a positive x2. With the nominal parameters of
   the ideal loop it then followed the tt bitstream of mod_dc25 in a CI run
   (OTA1 extracted) exactly for the first 120 counted clocks, and the loop
   equations exactly for the whole record (tools/tests/test_model.py).

Control section on the first line of an included file
   ngspice dropped a ``.control`` that stood on the first line of an included
   file, so the trim agreement bench's generated code list ran nothing and
   printed empty offsets. The generated file now starts with a comment line.

Cost of the trim agreement
   The first trim_agree swept all 64 codes with an operating point each, and
   took 41 CPU seconds a sample (``signoff sim`` at tt, two samples, OTA1
   extracted), 27 of them in the sweep, because every
   ``op`` starts cold (0.4 s each on the extracted OTA1). A DC sweep of one
   code source through behavioural bit sources instead took 218 s and stopped
   at code 51. The bench now simulates the offset only at the codes that a
   search visits: the DC rule's own path first, then any code that the model
   reports it was run without, so the model search sees exactly what a full
   table would give it. A sample takes about 18 CPU seconds in the same run.

Noise generators
   The model's Gaussian samples come from one xorshift stream per source,
   so that switching one source off leaves the others unchanged and both
   Icarus and Verilator draw the same numbers. Icarus spent about 14 us on a
   sample, which made a noisy 24,600-clock record take 5.4 s (the model
   alone in Icarus, on the parameters of a tt trim_agree sample). Keeping the
   second Box-Muller value halved the draws, and the record took 3.3 s.

Model SNDR under 72 dB at the hot corners
   model_sine gives 71.8 dB at ss_hot and 71.7 dB at ff_hot for the worst of
   its five tones, against 72 dB, and 72.1 dB at tt and 72.8 dB at ss_cold
   (CI run of this revision). The noise-free model at the tt parameters gives
   73.0 to 74.2 dB from tone to tone, so the circuit noise takes 1.4 to 2 dB:
   OTA1's flicker noise (2.8e-10 V2 in band at tt against a budget of
   0.7e-10), its sampled white noise (1.2e-10 against 0.8e-10) and kT/C
   (2.6e-10). The shortfall is the one recorded under First OTA noise, whose
   four attempts on the common-mode sinks are the first attempts on this
   row. A further attempt retuned the loop on the model with the ff_hot
   parameters and every noise source on, the same seeds at every point
   (resonator g from 0.0008 to 0.0022, b2 from 0.2 to 0.3, 15 settings). The
   worst tone ranged from 69.2 to 72.4 dB, and neighbouring settings
   scattered by about 0.6 dB with the noise, so no setting is reliably better
   than the present g = 0.0017 and b2 = 0.25 (71.6 dB in that scan). A lone
   72.4 dB at g = 0.0012 fell to 71.8 and 70.9 dB at its neighbours. The
   coefficients stay as drawn, and the row stays listed. The figure at tt
   moves with the noise draw as well: a build of the model with other draws
   gave 71.6 dB there.

Early split of the bitstreams at ss_cold
   In model_agree the model's bitstream follows the transistors' for the
   first 79 clocks after the release of RSTI at tt and 23 at ss_hot, but only
   10 at ss_cold, where the transistors decide 0 at a clock at which the
   loop equations put x2 at +0.028 of full scale (17 mV). The input share of
   0.25 makes the bitstream nearly periodic with 8 clocks, so after the split
   lags -3 and +3 both match 40 of the first 64 clocks and no lag is decided.
   The ones densities still agree (0.00 and -0.78 %FS, one count). The model
   was run again on that corner's parameters with a comparator offset from
   -30 to +30 mV and with each loop capacitor moved by 5% either way, and the
   split stayed at clock 10 (or came sooner), so neither explains it.
   A 40-clock copy of that transient at ss_cold, saving both integrator
   outputs, showed that from the first clock after the release x1 sits
   2.4 mV below the model's value and stays there, and x2 starts 5.4 mV low
   and falls a further 1.2 mV a clock (a2 times the x1 error) until a
   decision near zero flips at clock 10.

   The source is the reset itself. A 40-clock copy that saved x1, x2, the
   summing nodes and y through the last reset clocks shows that while RSTI
   is high the comparator alternates on the shorted x2, and every p2 still
   moves input and DAC charge into the shorted integrators. The OTAs, whose
   loops are open in reset, do not return to zero within the clock, so just
   before each rising edge x1 and x2 sit at a residue set by the last
   decision: -2.46 mV and -5.38 mV after a 1, +11.3 mV and +5.7 mV after a 0
   at ss_cold, and -0.62 mV and -0.55 mV against +1.8 mV and +0.5 mV at tt.
   The release follows a 1, so the transistors start from the first residue
   while the model starts from zero. In the trim search the same start moves
   the incremental estimate by about 2 x 2.4 mV / (a1 x 4096), or 5 uV at
   the input, which is small against the 0.85 mV step.

   Three changes to the reset were tried on copies and none was kept:

   1. p2e held low while RSTI is high, so that no charge reaches the
      integrators in reset. The residue fell to 1 uV, but the summing nodes
      float in reset without the top-plate path, and their common mode rose to
      0.84 V at ss_cold and 0.88 V at tt against 0.35 V and 0.33 V. The
      bitstreams then differed from clock 0 at ss_cold and clock 2 at tt.
   2. The same with both summing nodes held at vcmi1 (and vcmi2) in reset
      instead of shorted to each other. The residue stayed at 9 uV or less and
      the common mode at 0.33 to 0.36 V, but the comparator's decision on the
      exactly zero x2 before the release came out 1 at both corners, where the
      model decides 0, so the first four bits differed before the streams fell
      back in step from clock 4 to clock 38. The ss_cold copy also stopped once
      on a time step too small in reset (7.04 us, node rsti) and only continued
      because the deck resumes after its first segment.
   3. The same with a release that waits for p1 to fall (an AOI gate keeps RSTO
      high through the p1 in which RSTI fell), the comparator's tail off and y
      held low in reset, so that the first counted bit is a defined 0. The
      non-overlap and comparator rows held at the four corners (gaps 3.62 to
      5.85 ns, BS valid within 11.9 ns, 12 of 12 decisions right), but the
      full-length transients stopped on a time step too small at tt (124.6 us,
      node clk), ss_cold (44.9 us, node rsti) and ss_hot (74.2 us, node rsti),
      and mod_dcm50 at tt (122.7 us), with 50 fF added on every digital pin of
      the testbench; without those the 40-clock copies had stopped at tt (21.1
      us) and ss_cold (18.0 us). ff_hot ran through (160 ones, 425.82 uW) and
      model_agree there gave lag 0 and a first differing clock of 79 against
      149 before. Raising itl4 to 50 gave the same stops at the same times at
      ss_cold and ss_hot.

   The present reset stays, and the lag row is listed.


Seed scatter of the SNDR figure
   On 2^16-clock records one tone's SNDR moved by about 0.4 dB from seed to
   seed, so the worst of five tones read low and moved between seed sets, and
   the 72.1 dB at tt was a draw of the seeds. model_sine now takes 2^20-clock
   records in the Verilator build of the model (0.9 s for a 2^20-clock record,
   where Icarus took 2.2 s for 2^16 clocks), with the tones at bins 497, 1073, 2097, 3153 and 4209 and
   the band from bin 80 to bin 8192. Before the chopper, two seed sets on the
   same parameters gave 72.06 and 72.14 dB at ff_hot and 72.09 and 71.97 dB
   at ss_hot for the trimmed modulator (README, SNDR seed sets), so the row
   could not be held in that mode.

Chopped offset above the straight one
   The model first stopped when the measured suppression was below 1, that is
   when the chopped offset exceeds the straight one. A chopper that does not
   swap gives exactly that ratio, and a planted fault must run the model to
   fail model_sndr, not stop it. The model now stops only for a suppression
   of zero or less; the same form holds for any positive ratio.

One transient a bench
   mod_dc25 and model_agree had shared each corner's transient through a lock
   and a stored result in signoff's output folder. A stale or failed result
   could then stand behind another bench's row. mod_dc25 now runs the block
   decks, the DC trim rule, the transient and the model from the same release
   of RSTI, and prints every figure taken from that transient; model_agree,
   the store and the extra signoff slots are gone.

Overload recovery counted against a recovering stream
   The transistor overload run first counted recovery until the ones density
   over 32 clocks came within 2 %FS of the model's over the same clocks. Just
   after the overload both streams still hold mostly ones, so the first window
   already agreed and every run read 0 clocks. Recovery is now counted until
   the density over the next 32 clocks is within 2 %FS of the density that
   the model settles to, and the model's own recovery is counted the same
   way beside it.

A straight chopper barely moves model_sndr
   A planted fault wires every crossed leg of both choppers straight. It
   fails chop_suppression by a wide margin, but with OTA2 as a schematic
   model_sndr still read 72.31, 72.61, 72.09 and 72.07 dB at the four
   corners, because the trimmed mode's flicker costs only 0.3 to 0.5 dB in
   the model, and a straight chopper also drops the swap noise. With OTA2
   drawn the same patch reads 71.92 dB at ff_hot and fails the row there
   alone (CI run of 0150b20), so the catch stands on 0.08 dB.

Decimator
---------

Simulator crash in the decimator testbench
   vvp of Icarus 13.0 crashed when a task's output argument was an array
   element indexed by an automatic loop variable. The testbench copies the
   element into a local variable first.
