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

Repeated time points in the bitstream record
   ngspice's wrdata rounds two close time points to the same printed value, so
   the ones-density script refused the record as non-monotonic. The script now
   keeps the later of two equal time points and still refuses time that runs
   backwards.

Power measure
   A ``.meas ... param=`` line that scaled the averaged supply current was
   evaluated a second time after the transient and printed ``failed``. Power is
   now computed in the control section from the averaged current.
