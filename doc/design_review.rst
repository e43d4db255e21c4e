Design review
=============

The plan was reviewed before design work by reading and hand calculation,
with small loop models and no circuit simulation. A second reading of the plan
later added R10 to R13, a review of the first transistor build added R14 to
R19, and a review of the revised plan added R20 to R24. A review of the built
specification added R25 to R30, and a review of the chopped first stage and
the decimator R31 to R37. Each finding below is stated as a failing case, with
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
     - open: OTA2 gain met at every corner; OTA1 noise misses both budgets
       (R14), so model_sine gives 72.1 and 72.8 dB at tt and ss_cold but
       71.8 and 71.7 dB at ss_hot and ff_hot (listed)
   * - R3
     - The trim agreement compared a noisy, offset model search with a
       noiseless DC sweep, which disagrees in 11 to 50% of seed sets with no
       design fault.
     - serious
     - The binding comparison runs the model with its noise and OTA2 offset
       off; a run with both on only prints its count of disagreements.
     - trim_agree
     - met: with noise and OTA2's offset off, the search on the model lands
       on the DC rule's code in all 64 samples; with both on, the printed
       disagreements are 2 of 64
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
     - mod_dc25 (its model_diff_pct)
     - met: the model starts from the transistor run's release with its
       noise off, and the ones densities agree within one count at every
       corner
   * - R8
     - One clock of slip between the logic's count and the circuit shifts the
       incremental estimate by 0.29 mV and mis-trims about a third of parts.
     - serious
     - The count starts on a stated clock after RSTI is released; the model
       copies the circuit's timing; the agreement bench reports the lag.
     - mod_dc25 lag; sar_bench count window
     - open: the logic counts from the stated clock and sar_bench checks every
       window; in the conversion mode mod_dc25 finds the best match at lag 0
       at ss_hot, but at 3 clocks at ss_cold and 2 at ff_hot, because the
       first bit is decided on the reset's residue (own row model_lag,
       listed)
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
     - met in the decks and the logic: RSTI is held for 34 running clocks
       after rst_n is released, also after a clock stop (sar_bench)
   * - R12
     - The clock phase at which RSTI falls was not stated, so logic, model and
       transistors can each start counting one clock apart.
     - serious
     - RSTI falls just after a rising CLK edge, and BS read at the next
       rising edge is the first counted clock.
     - mod_dc25, mod_dcm50 (the ones-density script counts from that edge);
       model_agree lag; sar_bench
     - fixed in the decks, the logic and the model; model_agree lag 0 at
       three corners, undecided at ss_cold (R8)
   * - R13
     - The 72 dB SNDR row passes at ff_hot only for a favourable tone: the
       ideal loop gives 73.0 to 74.3 dB depending on the tone.
     - serious
     - Retune the loop for at least 1 dB more quantization SNR and report
       the worst of a fixed set of tones.
     - model_sine
     - open: an ideal-loop scan (five tones, b2 from 0.2 to 0.3, notch at
       11.8 to 15.5 kHz) found no better set; worst tone 72.9 dB for the
       current loop. A scan on the model at ff_hot with every noise source on
       (g 0.0008 to 0.0022, b2 0.2 to 0.3) found none that holds from seed to
       seed. model_sine reports the worst of five tones
   * - R14
     - OTA1's common-mode sinks carry the whole pair current with about 0.8 of
       its transconductance in 29 um2, so OTA1 adds 4.3e-10 V2 of flicker and
       1.3e-10 V2 of sampled white noise in band at ff_hot, and model SNDR
       falls to about 71.7 dB.
     - serious
     - Budgets of 0.7e-10 V2 flicker and 0.8e-10 V2 sampled noise at every
       corner, as rows of the project's own; quiet sinks before OTA1 is drawn.
     - ota1_noise at every corner (own rows ota1_flicker, ota1_sampled)
     - open: four recorded attempts (design notes, First OTA noise) met the
       noise only by breaking the common-mode loop in p1; OTA1 was drawn as
       it stands, and ota1_noise gives 2.4e-10 to 4.6e-10 V2 of flicker and
       0.96e-10 to 1.32e-10 V2 sampled on the extracted OTA1
   * - R15, R23
     - The trim step spreads from 0.74 mV (ss_cold) to 1.34 mV (ff_hot), a
       ratio of 1.81, so the residual reaches 0.79 mV over 64 samples at
       ff_hot, and a uniform rescale would leave 19 mV of span at ss_cold.
     - moderate
     - The unit current must follow gm1 over temperature more closely than
       the pair current does; step at most 1.1 mV with 20 mV of span at
       ss_cold.
     - trim_range at every corner (own row trim_step)
     - met on the schematic of the trim DAC with the extracted OTA1 at the
       fifth recorded attempt (design notes, Trim step spread over corners):
       0.84 to 0.94 mV, spans at least 25.9 mV; the flat cells add 12 to 17%
       to OTA1's sampled noise
   * - R16
     - OTA1's cascoded output sink leaves saturation below about 0.45 V at
       the hot corners, and gain at the x1 peak of +-0.41 V differential was
       never measured.
     - moderate
     - ota1_ac prints the gain at +-0.41 V differential output, held to
       60 dB.
     - ota1_ac (own row ota1_gain_swing)
     - met on the extracted OTA1: 60.4 dB at ss_hot, 64.8 to 67.6 dB
       elsewhere; the floor itself was not lowered, and at two crossings the
       row is missed and listed (crossing_gain_swing)
   * - R17
     - OTA1's output common mode sits up to 79 mV above VCM over 16 samples
       at ss_cold, because the CMFB's DC gain is about 12 uA/V.
     - moderate
     - A slow integral path beside the CMFB nulls the static error current
       at CMG, at the fourth recorded attempt (design notes, Output common
       mode).
     - ota1_ac over 16 samples (own row ota1_ocm, within +-30 mV)
     - met on the extracted OTA1 in the last CI run: -1.0 to +10.2 mV at
       the four corners
   * - R18, R20
     - A whole-modulator run takes 21 to 33 CPU-min, 90 of its 435
       transistors being an idle copy for the DC trim rule, and nine such runs
       would not fit CI.
     - serious
     - mod_dc25 and mod_dcm50 are command benches: the DC trim rule on bias,
       OTA1 and the trim DAC at operating points, then the transient with the
       code found; the transient's tolerance is chosen side by side at every
       corner; each transient runs in one bench (R27).
     - README CPU table; CI wall and CPU time
     - four clean-clone CI runs of the same decks took 1464 to 1841 s and
       146.5 to 182.0 CPU-min on 8 cores as the machine's speed moved; a run
       takes 17 to 24 CPU-min against 12, listed
   * - R19
     - Two comments carried wrong figures (CMFB sense resistors 260 kOhm
       instead of about 508 kOhm, top-plate switches under 1 kOhm instead of
       about 2.1 kOhm at ss_cold).
     - moderate
     - Comments corrected; the sense resistors stay rppd and are drawn as
       eight straight 125 um segments each.
     - reading; ota1_cmfb
     - fixed
   * - R21
     - OTA1's noise allowance depends on the worst tone's quantization
       figure, and kT/C taken from the nominal 1 pF is 0.05 dB optimistic.
     - serious
     - Allowance of 1.5e-10 V2 in all; capacitor values at each corner come
       from a simulation.
     - ota1_noise (it measures Ci1 and Cs1 at the corner); model_sine
     - the model takes every loop capacitor from an AC run of the
       integrators' capacitors as drawn, at the corner (0.90 pF Cs1 at
       ff_hot); the allowance is open with R14
   * - R22
     - A layout fault that moves a finger out of the common centroid fails
       nothing.
     - moderate
     - The planted layout faults are a tie row left out (LU.b, caught by
       DRC) and a finger's drain strapped to the other output (caught by
       LVS).
     - faults ota1_tie_row and ota1_drain_swap in the OTA1 configuration
     - built, both caught
   * - R24
     - A spectrum script that printed the last tone, a lag script without
       sign tests and an untested noise integral would pass their tests.
     - moderate
     - Every measurement script gets all four kinds of test.
     - the scripts' own tests in make test
     - built: the noise figures (known density against the sampled-noise
       formula), the spectrum script (known SNR, a factor of 2, five unequal
       tones in both orders) and the lag script (+1 and -1 with their sign,
       ties refused)
   * - R25
     - On a 2^16-clock record one tone's SNDR scatters by about 0.4 dB from
       seed to seed, so the worst of five tones reads low and moves by half a
       decibel between seed sets; the 72.1 dB that passed at tt was a draw of
       the seeds.
     - serious
     - 2^20-clock records in the Verilator build of the model, tones at bins
       497, 1073, 2097, 3153 and 4209, each taken as its bin +-4, band from
       bin 80 to bin 8192, fixed seeds.
     - model_sine at every corner; the spectrum script's tests at the new
       length; make model-seeds
     - built; two seed sets before and after the chopper in the README
   * - R26
     - In the trimmed mode the model misses 72 dB, because OTA1's in-band
       flicker (2.5e-10 to 4.7e-10 V2, nearly all from the common-mode sinks)
       cannot be cut within the first stage at 1.08 V.
     - serious
     - A chopped first stage as the conversion mode: choppers inside OTA1
       around the pair, the sinks and the trim DAC, toggled every 32 clocks.
     - model_sine in the conversion mode at every corner (row model_sndr),
       the trimmed mode's figure printed beside it
     - met: 72.34 dB worst at ff_hot, 71.94 dB in the trimmed mode there
       (make model-seeds, OTA1 extracted)
   * - R27
     - mod_dc25 and model_agree shared one transient through a lock and a
       stored result in signoff's output folder, a cache between benches.
     - serious
     - mod_dc25 runs the transient and the model from the same release of
       RSTI and prints density, power, model minus transistor density and lag;
       model_agree is gone.
     - mod_dc25; CI time before and after in the README
     - built
   * - R28
     - The reset leaves the last p2's DAC and input charge on x1 and x2, so
       the transistor bitstream leaves the model's early and no lag is
       decided.
     - moderate
     - A reset that leaves both integrators at zero, or the row listed.
     - mod_dc25 prints the lag (own row model_lag)
     - three earlier attempts recorded, none further; listed
   * - R29
     - No transistor run overloads the modulator, while OTA1's CMFB has a
       phase dip near 60 kHz that could ring after a loss of loop gain.
     - moderate
     - A transistor overload run outside CI at ss_cold and ff_hot.
     - make overload (mod_overload)
     - run once with OTA1 drawn and OTA2 and the comparator as schematics:
       recovery in 8 and 9 clocks (model 6 and 9); OTA1's output common
       mode moves by +128 and -171 mV and settles within about 12 clocks
       with one overshoot of at most 20 mV, no ringing (README, Overload)
   * - R30
     - The worst CMRR of 64 samples sat 0.7 dB over its row, and the choppers
       add mismatched switches in series with the input pair.
     - moderate
     - Chopper switches matched and mirrored with the input quad; CMRR taken
       on the drawn chopper.
     - ota1_cmrr over 16 samples, extracted; 64 samples once
     - see the README (CMRR over 64 samples)
   * - R31
     - Each swap of the input chopper moves the pair's gate charge between
       the floating summing nodes and locks the gate noise held in p1 into
       Ci1; chopped at fs/2 that adds about 8.7e-10 V2 in band.
     - serious
     - Chop at fs/64, a null of the sinc3; the model adds the swap term from
       the gate capacitance and the p1 feedback factor of the block runs.
     - ota1_noise prints cgate_pf and beta_p1; chop_offset's transient gives
       the charge per swap
     - built: 0.72 to 0.81 pF and 0.82 to 0.87 at the four corners; 1 to 4 fC
       a swap over 16 samples
   * - R32
     - The choppers' resistance and capacitance cost phase margin at fu,
       against 60.4 deg at ff_hot and 55.6 deg at ff, 1.32 V, 0 C, bcs,
       +20 mV.
     - serious
     - Minimal output transmission gates and the output devices at
       L = 0.9 um; the zero resistor stays at 22 um.
     - ota1_ac straight and swapped at every corner, extracted; the crossings
       run
     - 59.3 deg extracted at ff_hot; 55.8 deg at the crossing on the
       schematic, 51.4 deg extracted (listed)
   * - R33
     - The SNDR row was judged with the choppers running and the density rows
       with them straight, and no row held the chopped mode's offset.
     - serious
     - One conversion mode for every binding row: mod_dc25 runs chopped at
       every corner, mod_dcm50 trimmed at tt, and chop_offset holds the
       chopped offset to 1 mV.
     - mod_dc25, mod_dcm50, chop_offset
     - built
   * - R34
     - No bench could tell a working chopper from a dead one.
     - serious
     - chop_offset prints the suppression at codes 000000 and 111111 (own
       row, at least 40 dB); the model scales its chopped offset and flicker
       by it; the planted chopper fault wires the crossed legs straight.
     - chop_offset; faults chopper_straight and chopper_straight_sndr
     - built
   * - R35
     - A sixth transient, 64 chop_offset runs and long records in two modes
       would take CI to 210 to 240 CPU-min.
     - moderate
     - Five transients; chop_offset from DC points and one short transient;
       the long records in Verilator.
     - CI wall and CPU time
     - see the README (CPU time)
   * - R36
     - With CHOP running during the trim search every bit is decided the same
       way.
     - moderate
     - CAL holds the choppers straight in the macro, and the logic holds CHOP
       low during the search.
     - sar_bench cases with CHOP running; trim_agree's own row
       trim_agree_chop
     - built
   * - R37
     - A decimator bench within +-50% of full scale never uses the word's top
       bit.
     - moderate
     - All-ones, all-zeros and overload streams in the bench.
     - decim_bench; the planted 19-bit fault decim_short
     - built: +262144 and -262144 exactly, recovery in 3 words; the 19-bit
       build reads -262144 for all ones and fails decim_top
   * - R38
     - The datasheet offered the trimmed mode for conversion with 72.01 dB
       SNDR under a "reported" limit, which reads as a pass.
     - moderate
     - The datasheet and README say that the mode does not hold 72 dB.
     - make model-seeds
     - built
