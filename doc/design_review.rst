Design review
=============

The plan was reviewed before design work by reading and hand calculation,
with small loop models and no circuit simulation. A second reading of the plan
later added R10 to R13. Each finding below is stated as a failing case, with
its severity, the change made to the plan or circuit, the run that covers it,
and where it stands on the current transistor schematic. "Not built" means the
part that carries the fix (model, trim search logic, layout) does not exist
yet, and the item is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - Input gm mismatch of a tail-less pair, and any mirror in its
       differential path, turn input common mode into a differential current.
       With a 5 mV offset sigma or a small mirror per side, the worst of 16
       samples reaches only 20 to 30 dB of CMRR.
     - serious
     - The input drains drive the first-stage outputs directly. A replica
       half-pair senses the common mode, and the subtracting sinks sit on a
       node that carries common mode only. Input devices are 100 um2 per side.
     - ota1_cmrr, 16 samples at the trimmed code; offset_untrimmed in
       ota1_trim
     - met, worst sample 41.9 dB at tt
   * - R2
     - The noise budget counted only OTA1's in-band noise. The summing node
       carries OTA1's thermal noise over the closed-loop bandwidth in p2, and
       mirror flicker and a low-gain OTA2 add more, so model SNDR falls to
       about 71.4 dB at ff_hot.
     - serious
     - 2 pF Miller capacitors, budgets of 1e-10 V2 each for sampled thermal
       and in-band flicker noise, OTA2 gain of at least 46 dB at every corner.
     - model_sine at every corner; ota2_ac gain (own row ota2_gain)
     - open: OTA2 gain met at every corner; OTA1 noise estimates miss both
       budgets (flicker 3.5e-10 V2, sampled white 1.4e-10 V2 at tt); the
       model is not built
   * - R3
     - The trim agreement compared a noisy, offset model search with a
       noiseless DC sweep, which disagrees in 11 to 50% of seed sets with no
       design fault.
     - serious
     - The binding comparison runs the model with its noise and OTA2 offset
       off; a run with both on only prints its count of disagreements.
     - trim_agree
     - not built
   * - R4
     - The summing-node common mode follows the input common mode one for
       one, so a wide input common-mode range moves the tail-less pair's
       current and leaves several mV after trim.
     - serious
     - Input common mode is held to VCM +-20 mV. The trim unit current is
       copied from the pair's own common-mode current, so the step follows
       gm1.
     - ota1_trim prints the residual at VCM -20 mV and +20 mV
     - met at every corner (worst 0.67 mV)
   * - R5
     - Nine or ten whole-modulator transients overrun the CI time.
     - moderate
     - One whole-modulator run for the main function at tt; bounded time
       step, saved nodes and a 1 us supply ramp; CPU recorded per bench.
     - CPU table in the README
     - measured, see the README
   * - R6
     - BS valid 20 ns after CLK rises is too soon at ss_cold with an 8 ns gap
       and a 10 uV input.
     - moderate
     - BS is valid from 40 ns after CLK rises, and logic samples it on the
       rising edge.
     - comparator testbench (own row bs_valid)
     - met, at most 11.8 ns at ss_hot
   * - R7
     - The agreement of model and transistor ones density fails in about 12%
       of corner sets, because the runs start from different states.
     - moderate
     - Both runs hold RSTI through start-up and release it on the same clock,
       and the model runs without noise.
     - model_agree
     - not built; the transistor decks already release RSTI as required
   * - R8
     - One clock of slip between the logic's count and the circuit shifts the
       incremental estimate by 0.29 mV and mis-trims about a third of parts.
     - serious
     - The count starts on a stated clock after RSTI is released; the model
       copies the circuit's timing; the agreement bench reports the lag.
     - model_agree lag; sar_bench count window
     - not built; the transistor decks count from the stated clock
   * - R9
     - With trim and pair currents both from the constant-gm bias, the step
       falls below the span needed at ss_cold and grows 1.5 times at ff_hot.
     - moderate
     - Trim unit current from the pair's common-mode current, a half-step
       current during CAL so the search rounds.
     - trim_range, ota1_trim at every corner
     - met: span at least 23.0 mV (ss_cold), residual within 0.63 mV
   * - R10
     - Two inverting stages make the common-mode path through Ci1 positive
       feedback in p1. A testbench with the OTA gates held at VCMI1 never sees
       it, and the whole-modulator decks save too little to show ringing.
     - serious
     - ota1_cmfb runs with Ci1, Cs1 and floating summing nodes in both
       phases, breaks the loop where the CMFB and input-pair currents join,
       and prints the worse phase.
     - ota1_cmfb (rows ota1_cmfb_pm and the own row ota1_cm_return);
       mod_dc25 at ff_hot
     - fixed: the first cut passed ota1_cmfb with 86 degrees at ff_hot, yet
       its summing-node common mode ran a 24-clock relaxation cycle in the
       whole modulator. The replica diode now matches the sinks, the return
       through Ci1 is at most 0.26 at every corner, the CMFB margin is
       53.6 degrees at ff_hot, and mod_dc25 meets its row there
   * - R11
     - After the clock has stopped for a long time with RSTI high, the
       summing nodes sit at a rail, and the first trial bits of a search are
       lost while their common mode recovers.
     - serious
     - At least 32 running clocks with RSTI high before the first trial bit,
       and after any clock stop. The whole-modulator decks start every node
       at 0 V and hold RSTI for 32 running clocks.
     - mod_dc25, mod_dcm50; sar_bench
     - rule in the decks; the search logic is not built
   * - R12
     - The clock phase at which RSTI falls was not stated, so logic, model and
       transistors can each start counting one clock apart.
     - serious
     - RSTI falls just after a rising CLK edge, and BS read at the next
       rising edge is the first counted clock.
     - mod_dc25, mod_dcm50 (the ones-density script counts from that edge);
       model_agree lag
     - fixed in the decks; logic and model not built
   * - R13
     - The 72 dB SNDR row passes at ff_hot only for a favourable tone: the
       ideal loop gives 73.0 to 74.3 dB depending on the tone.
     - serious
     - Retune the loop for at least 1 dB more quantization SNR and report
       the worst of a fixed set of tones.
     - model_sine
     - open: an ideal-loop scan (five tones, b2 from 0.2 to 0.3, notch at
       11.8 to 15.5 kHz) found no better set; worst tone 72.9 dB for the
       current loop
