Trimmed second-order delta-sigma modulator
==========================================

The macro is a fully differential, second-order, 1-bit switched-capacitor
delta-sigma modulator for on-die voltage and temperature telemetry, on IHP
SG13G2 with sg13_lv transistors, cap_cmim capacitors and rppd resistors. It
converts a differential input within a full scale of +-0.6 V into a
bitstream BS at the clock rate of 2.56 MHz, whose ones density follows the
input. A sinc3 decimator by 64 in the logic beside the macro turns the
bitstream into 20-bit words at 40 kS/s, and the in-band signal is taken up to
20 kHz (oversampling ratio 64). A 6-bit current DAC trims the offset of the
first integrator's OTA, and a small block of logic finds the trim code in
production with the modulator itself as the comparator.

Modes
-----

The macro converts in the chopped conversion mode. The logic beside it
toggles CHOP every 32 clocks, and two choppers inside the first OTA swap its
input pair, its common-mode sinks and the trim DAC's outputs at fs/64 =
40 kHz. Their offset and flicker noise move to 40 kHz and its odd harmonics,
outside the band and on the nulls of a sinc3 decimator by 64. The offset
left in this mode comes from what lies outside the choppers (the sampling
switches, the choppers' own charge injection and the output stage). The
trim code does not act on it, and it stays within 1 mV over mismatch without
trim.

With CHOP held low the choppers stay straight and the macro is the trimmed
modulator, whose offset the 6-bit trim code cancels. The trim search runs in
this mode. CAL high also holds the choppers straight, whatever CHOP does.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Mode
     - CHOP
     - Use
   * - conversion
     - toggled every 32 clocks
     - normal operation; every figure below unless marked trimmed
   * - trimmed
     - low
     - trim search, and the offset and trim figures

Function
--------

Both integrators delay by one clock. In units of the full scale
VREFP - VREFN, the loop is

.. code-block:: text

   x1[n+1] = x1[n] + a1 u[n] - b1 y[n] - g x2[n]
   x2[n+1] = x2[n] + a2 x1[n] - b2 y[n]
   y[n]    = sign(x2[n])

with a1 = b1 = 0.25, a2 = 0.5, b2 = 0.25 and g = 0.0017. The resonator term g
moves the two zeros of the noise transfer function from DC to about 11.8 kHz.
While CAL is high the resonator path is open and half a trim step of current
is added, so that the trim search rounds.

.. code-block:: text

               CLK      RSTI  CAL            TRIM[5:0]
                |         |    |                 |
           +----v---------v----v---+             |
           |      nonoverlap       |  p1 p2 p1e p2e, DAC phases, reset, cal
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
           VREFP VREFN VCM   bias: VCMI1, VCMI2, bias currents

The first OTA is pseudo-differential. Its tail-less NMOS input pair drives
the first-stage outputs directly, a half-size replica pair senses the input
common-mode current, and sinks on that common-mode node subtract it from both
outputs. A Miller output stage and a current-compared output CMFB with a slow
integral path follow. The second OTA is a two-stage Miller OTA with CMFB, the
comparator is a StrongARM latch with a set-reset latch, and the switches are
transmission gates driven by a cross-coupled non-overlap generator. All
capacitors are cap_cmim and sampling is bottom-plate.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Use
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - CLK
     - input
     - 2.56 MHz, 50% duty; high is phase p1 (sampling), low is p2
       (integration)
   * - VIP, VIN
     - input
     - differential input, common mode VCM +-20 mV
   * - VREFP, VREFN, VCM
     - input
     - reference, 0.9, 0.3 and 0.6 V
   * - TRIM[5:0]
     - input
     - trim code; reset code 100000; a higher code lowers the input offset
   * - CAL
     - input
     - high during the trim search: opens the resonator path and adds half a
       trim step
   * - RSTI
     - input
     - high resets both integrators
   * - CHOP
     - input
     - chop state; toggled every 32 clocks just after a rising CLK edge in
       the conversion mode, low in the trimmed mode; ignored while CAL is
       high
   * - BS
     - output
     - bitstream, 1 for a positive decision

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Condition
     - Range
   * - Supply VDD
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 105 C
   * - Clock
     - 2.56 MHz, 50% duty, 1 ns edges, 50 ohm source
   * - Reference
     - VREFP 0.9 V, VREFN 0.3 V, VCM 0.6 V, each from 50 ohm
   * - Input
     - differential within +-0.6 V, common mode VCM +-20 mV, 1 kohm source
       per input
   * - BS load
     - 20 fF

The corners used throughout are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C,
wcs passives), ss_hot (ss, 1.08 V, 105 C, wcs) and ff_hot (ff, 1.32 V,
105 C, bcs).

Timing
------

CLK high is p1. In p1 both integrators sample and the comparator evaluates
x2 as p1 rises; in p2 both integrators integrate and the DAC switches follow
the latched decision. The non-overlap generator leaves 2 to 8 ns between the
phases. BS is valid from 40 ns after CLK rises until the next rising edge, so
logic samples it on the rising edge of CLK.

RSTI shorts the outputs and the summing nodes of each integrator pairwise.
It must be held from power-up until the bias has settled, and for at least
32 running clocks after any stop of CLK, so that the summing-node common
modes recover. RSTI is released just after a rising edge of CLK, and BS
sampled at the next rising edge is the first clock of a measurement. That
first bit was decided while the integrators were still reset.

CHOP must change only early in p1, a few ns after a rising edge of CLK, as a
register clocked on that edge does; so must CAL. The non-overlap generator
latches CHOP while p1 is high and turns it into two break-before-make chop
phases, so the choppers change early in the same p1, after p2 has ended and
well before the early phase p1e falls. A change made late in p1 would pass
into p2, during integration. The logic's chop divider is cleared by RSTI, so
the choppers are straight for the first 32 clocks after RSTI is released and
then toggle every 32 clocks.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Chop timing, schematic, four corners (nonoverlap)
     - Min
     - Max
   * - Both chop phases off at a change (break before make)
     - 2.02 ns
     - 3.32 ns
   * - First chop phase change after p2 falls
     - 3.79 ns
     - 6.18 ns
   * - CLK rising to the last chop phase change
     - 8.34 ns
     - 13.80 ns
   * - Last chop phase change ahead of p1e falling
     - 182.8 ns
     - 187.6 ns

Electrical characteristics
--------------------------

Figures come from the clean-clone CI run of revision 0150b20 recorded in the
README, with ``signoff run signoff/modulator.toml``, in the conversion mode
unless a row says trimmed. Minimum and maximum are taken over the four
corners, and over the 16 fixed-seed mismatch samples where the row has them;
typical is tt. Source names what was simulated: transistors means OTA1, OTA2
and the comparator from their extracted layouts (capacitance only) with
every other block as its transistor schematic, and model means the
real-number model with parameters from block runs at the same corner. Noise figures of OTA1 are
estimates from ``.noise``, because ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 12 12 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Bench
     - Source
   * - In-band SNDR, -6 dBFS, worst of five tones, conversion mode
     - 72.42
     - 72.70
     - 72.75
     - >= 72 dB
     - model_sine
     - model
   * - In-band SNDR, -6 dBFS, worst of five tones, trimmed mode
     - 72.01
     - 72.43
     - 72.55
     - reported, 72 dB not held
     - model_sine
     - model
   * - Ones-density error, +25% of full scale, conversion mode
     - -0.78
     - 0.00
     - 0.00
     - +-2 %FS
     - mod_dc25
     - transistors
   * - Ones-density error, -50% of full scale, trimmed mode, tt
     -
     - +0.78
     -
     - +-2 %FS
     - mod_dcm50
     - transistors
   * - Model minus transistor ones density, +25%
     - 0.00
     - 0.00
     - +0.78
     - +-1.5 %FS
     - mod_dc25
     - model and transistors
   * - Supply power while converting
     - 241.7
     - 305.9
     - 427.0
     - <= 500 uW at tt
     - mod_dc25
     - transistors
   * - Offset in the conversion mode, untrimmed
     - -0.052
     - 
     - 0.084
     - +-1 mV
     - chop_offset
     - transistors
   * - Suppression of the straight offset by the choppers
     - 50.8
     - 
     - 97.6
     - >= 40 dB
     - chop_offset
     - transistors
   * - Trim search code less DC rule code, 16 samples, CHOP low or toggling
     - 0
     - 0
     - 0
     - 0
     - trim_agree
     - model and transistors
   * - Trim search duration
     - 
     - 24,640
     - 
     - clocks
     - sar_bench
     - logic on the model
   * - Input offset after trim, trimmed mode
     - -0.44
     - 
     - 0.52
     - +-1 mV
     - ota1_trim
     - transistors
   * - Input offset at the reset code, trimmed mode
     - -1.63
     - 
     - 1.63
     - reported, mV
     - ota1_trim
     - transistors
   * - Drift of the trimmed offset, 0 to 105 C
     - -1.36
     - 
     - 1.69
     - reported, uV/C
     - ota1_drift
     - transistors
   * - Trim step
     - 0.84
     - 0.84
     - 0.94
     - <= 1.1 mV
     - trim_range
     - transistors
   * - Trim span below and above the reset code
     - 25.9
     - 
     - 30.2
     - >= 20 mV
     - trim_range
     - transistors
   * - OTA1 DC gain
     - 65.0
     - 68.6
     - 68.6
     - >= 60 dB
     - ota1_ac
     - extracted OTA1
   * - OTA1 unity-gain frequency into its load
     - 17.0
     - 24.4
     - 24.6
     - >= 15 MHz
     - ota1_ac
     - extracted OTA1
   * - OTA1 phase margin into its load, chopper straight and swapped
     - 59.3
     - 65.7
     - 71.2
     - >= 55 deg
     - ota1_ac
     - extracted OTA1
   * - OTA1 CMRR at 100 kHz, worst of 16 samples, tt
     - 39.6
     - 
     - 
     - >= 40 dB (missed)
     - ota1_cmrr
     - extracted OTA1
   * - OTA1 flicker noise, 20 Hz to 20 kHz, trimmed mode
     - 2.48e-10
     - 2.77e-10
     - 4.68e-10
     - <= 0.7e-10 V2
     - ota1_noise
     - extracted OTA1
   * - OTA1 sampled white noise in band
     - 1.13e-10
     - 1.19e-10
     - 1.48e-10
     - <= 0.8e-10 V2
     - ota1_noise
     - extracted OTA1
   * - OTA2 DC gain
     - 53.4
     - 56.8
     - 57.4
     - >= 46 dB
     - ota2_ac
     - extracted OTA2
   * - BS valid after CLK rises, 10 uV input
     - 7.9
     - 9.0
     - 14.8
     - <= 40 ns
     - comparator
     - extracted comparator
   * - Non-overlap gap
     - 3.62
     - 3.62
     - 5.84
     - 2 to 8 ns
     - nonoverlap
     - schematic
   * - Chop phases both off at a change
     - 2.02
     - 2.06
     - 3.32
     - >= 1 ns
     - nonoverlap
     - schematic
   * - Bias settling after a 10 ns supply ramp
     - 0.76
     - 0.77
     - 1.05
     - <= 5 us
     - bias_startup
     - schematic
   * - Peak in-band SNDR, 5.12 kHz tone, tt, trimmed (at -5 dBFS, revision before the chopper)
     - 
     - 72.9
     - 
     - dB
     - make model-records
     - model
   * - Dynamic range, tt, trimmed (revision before the chopper)
     - 
     - 80.9
     - 
     - dB
     - make model-records
     - model
   * - Recovery after 256 clocks at 1.3 times full scale, tt, trimmed (revision before the chopper)
     - 
     - 29 to 30
     - 
     - clocks
     - make model-records
     - model

Typical performance curves
--------------------------

The model's output spectrum at tt, with a 5.12 kHz tone at -6 dBFS, 2^16
clocks and a Blackman-Harris window (model_sine's record of the revision
before the chopper, trimmed mode, ``make plots``):

.. image:: model_spectrum.png
   :width: 600

In-band SNDR against input amplitude at tt on the model, trimmed mode, one
2^16-clock record for each input with every noise source on (``make
model-records`` on the revision before the chopper). The
peak is 72.9 dB at -5 dBFS, and the dynamic range 80.9 dB. After 256 clocks at
1.3 times full scale the integrators return within their normal swing 29 to
30 clocks after the input does.

On transistors in the conversion mode (``make overload``, OTA1 drawn, OTA2
and the comparator as schematics), after 64 clocks at 1.3 times full scale
and then +25%, the ones density over 32 clocks is back within 2 %FS of the
model's settled density 8 clocks after the overload at ss_cold and 9 at
ff_hot (the model takes 6 and 9). Both integrators sit at the supply during
the overload. OTA1's output common mode moves by up to 128 mV at ss_cold and
171 mV at ff_hot as the first integrator leaves the rail, and settles within
about 12 clocks with one overshoot of at most 20 mV, without ringing.

.. image:: sndr_amplitude.png
   :width: 600

OTA1's open-loop gain and phase into its integrating load at the four
corners, on the extracted layout (ota1_ac, ``make plots``):

.. image:: ota1_bode.png
   :width: 600

OTA1's input offset against trim code at the four corners, extracted, without
mismatch (trim_range, ``make plots``):

.. image:: trim_offset.png
   :width: 600

Offset trim
-----------

The trim DAC steers binary-weighted currents between the first-stage outputs
of OTA1. Its unit current is a gate-source voltage across rppd, which follows
the input pair's transconductance, so the input-referred step holds between
0.84 and 0.94 mV over the corners. A higher code lowers the input offset.

The trim code is found by ``trim_search`` (``rtl/trim_search.sv``), a
successive approximation that runs with the input shorted and uses the
modulator as an incremental converter. For each trial code it holds RSTI for
four clocks, releases it, and over the next 4096 clocks forms S1, the sum of
y (+1 for BS high), and S2, the running sum of S1. The trial bit is kept when
S2 + 2·S1 is negative, which is the loop's own estimate of a positive offset
at the trial code. The transistor DC sweep applies the same binary rule to
the DC offset at each trial code, and trim_agree compares the two on every
mismatch sample.

The search runs in the trimmed mode. The logic top (``rtl/modulator_logic.sv``)
holds the search and the chop divider (``rtl/chop_divider.sv``), and keeps
CHOP low until the search is done. The divider is cleared by the RSTI that
the search drives, so CHOP first rises 32 clocks after done does and then
toggles every 32 clocks. The logic's pins connect to the macro as follows.
Every output is a register that changes just after a rising edge of CLK, and
BS is sampled on the rising edge.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Use
   * - clk
     - input
     - CLK of the macro, 2.56 MHz
   * - rst_n
     - input
     - low resets the search, asserted at any time, released with CLK
       running
   * - bs
     - input
     - BS of the macro
   * - trim[5:0]
     - output
     - to TRIM[5:0]; the result once done is high
   * - cal
     - output
     - to CAL, high from the first trial until done
   * - rsti
     - output
     - to RSTI, high in reset and between trials
   * - chop
     - output
     - to CHOP; low until done, then toggled every 32 clocks
   * - done
     - output
     - high once the code is found, until the next reset
   * - data[19:0]
     - output
     - sinc3 word, two's complement, +-full scale reads +-262144
   * - drdy
     - output
     - high for one clock when a new word is on data, every 64 clocks

Tester sequence
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 8 60 32

   * - Step
     - Action
     - Duration
   * - 1
     - Apply VDD, the reference and CLK. Short VIP to VIN at VCM.
     - until the bias settles, at least 5 us
   * - 2
     - Hold rst_n of the search logic low with CLK running. The logic holds
       RSTI high, CAL low, CHOP low and TRIM at 100000.
     - at least 2 clocks
   * - 3
     - Release rst_n. The logic holds RSTI for 34 running clocks, then
       tries bits 5 to 0: 4 clocks of reset, 4096 counted clocks and one
       decision clock each, with CAL high.
     - 24,640 clocks, 9.63 ms at 2.56 MHz
   * - 4
     - Read TRIM[5:0] once done is high; CAL and RSTI are then low. CHOP
       stays low for 32 more clocks, and the macro then converts in the
       conversion mode. Keep CHOP low to convert in the trimmed mode, whose
       in-band SNDR sits at 72 dB and does not hold the specification's row
       at every corner.
     -
   * - 5
     - After any stop of CLK, repeat from step 2.
     -

The logic's ports, registers, constraints and flow results are in the trim
search logic document. The logic top with the search, the chop divider and
the decimator, routed with the stock OpenROAD flow for ihp-sg13g2 at
2.56 MHz with a 5% derate (36,303 um2 of cells at 40% utilisation), has no
DRC violation apart from the die-level density rules, and setup and hold
slack of 193.5 and 0.50 ns at the slow corner and 194.4 and 0.09 ns at the
fast corner (``tools/sar_flow.sh`` on the decimator's revision, 07560a7).

Decimator
---------

``rtl/sinc3.sv`` is a third-order cascaded integrator-comb filter that
decimates BS by 64. BS, sampled on the rising edge of CLK, enters as +1 or -1.
Three integrators run at the clock rate and three combs every 64th clock,
all in 20-bit two's complement, whose wrap-around is exact because the gain
is 64^3 = 2^18. Full scale therefore reads +-262144, +25% of full scale
65536, and an all-ones stream exactly +262144. RSTI clears every register, as
it clears the integrators and the chop divider, so the first word is ready 64
clocks after RSTI is released, every word spans one whole chop period, and
the third is the first that holds no clock of the reset. DRDY is high for the
clock in which a new word stands on DATA. The words taken while the trim
search runs are words of the loop with CAL high and are not conversions.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Item
     - Value
   * - Word rate
     - 40 kS/s at 2.56 MHz
   * - Word format
     - 20-bit two's complement, 262144 per full scale
   * - DATA valid
     - from the rising CLK edge that raises DRDY until the edge 64 clocks
       later
   * - Group delay
     - 94.5 clocks (37 us)
   * - Step settled within 256 LSB
     - 3 words
   * - Gain at 1 kHz, 20 kHz
     - -0.03 dB, -11.8 dB
   * - Nulls
     - multiples of 40 kHz, where the chop ripple lies

.. image:: decim_response.png
   :width: 600

The gain falls gently in the band, so the words serve telemetry near DC or a
later half-band stage. decim_bench runs the whole logic in Icarus with the
model at the nominal parameters (seed 1). It reads exactly +262144 and
-262144 for all ones and all zeros, settles within three words after a step
of half the full scale and after an overload of 1.3 times full scale, adds at
most 34.9 LSB to the mean of the bits over a DC sweep from -50% to +50% of
full scale, and gives 74.34 dB of SNDR at -6 dBFS where the bitstream's own
in-band figure is 72.59 dB (``signoff sim signoff/modulator.toml decim_bench``,
model).

Layout
------

.. image:: ota1_layout.png
   :width: 500


OTA1 is drawn by ``layout/ota1.py`` with the kit's PCells, 183.8 um by
221.0 um, with common-centroid input pairs, substrate ties within 12.4 um of
every N+ area, and every port labelled on metal. The input chopper's four
switches sit in a row under the input quad, mirrored about its axis, and the
output chopper's transmission gates stand in mirrored pairs beside the output
devices. It has no DRC error and matches its schematic (53 devices, 16
ports).

.. image:: ota2_layout.png
   :width: 300

.. image:: comparator_layout.png
   :width: 400

OTA2 is drawn by ``layout/ota2.py``, 58.6 um by 108.5 um, with its input pair
as a common-centroid row of four fingers with end dummies, and ties within
7.8 um of every N+ area. The comparator is drawn by ``layout/comparator.py``,
39.7 um by 30.2 um. Its matched pairs sit at mirrored places in one row, and
its second half is the first turned by 180 degrees, so that both latch nodes
carry the same wiring; a mismatch of 2 aF between them already turns a 10 uV
decision. Both blocks have no DRC error, match their schematics, and are
simulated from their extracted netlists in every bench that holds them. The
bias, the trim DAC, the non-overlap generator and the switches are not drawn.

Unmet figures
-------------

The following figures miss their limits. Each is listed in
``signoff/pending`` except the trimmed mode's SNDR, because the
specification's SNDR row is judged in the conversion mode.

- OTA1's CMRR at 100 kHz is 39.6 dB in one of 16 mismatch samples at tt on
  the extracted layout, under 40 dB; over 64 samples three fall below 40 dB
  (38.3 dB worst). The input pair and the common-mode sinks set the spread
  in about equal shares.
- The lag at which the model's bitstream best matches the transistors' over
  the first 64 clocks after RSTI is released is not 0 at every corner. The
  first counted bit is decided while the integrators are reset, on residues
  of the last DAC charge that the model leaves out. The ones densities agree.
- OTA1's flicker noise in the trimmed mode (2.5e-10 to 4.7e-10 V2 in band)
  and its sampled white noise (1.1e-10 to 1.5e-10 V2) exceed the project's
  own budgets of 0.7e-10 and 0.8e-10 V2. The conversion mode moves the
  flicker out of the band.
- OTA1's gain at +-0.41 V differential output falls to 57.7 dB at the corner
  crossing ss, 1.08 V, 105 C with bcs passives, and to 59.5 dB at ff, 1.08 V,
  105 C, under 60 dB. It is met at the four sign-off corners.
- OTA1's phase margin on the extracted layout is 51.4 deg at the crossing
  ff, 1.32 V, 0 C, bcs, +20 mV input common mode (55.8 deg on the
  schematic), under 55 deg. It is met at the four sign-off corners.
- A whole-modulator transient takes about 43 to 47 CPU minutes, and CI
  takes well over 30 minutes of wall time on 8 cores.
- The trimmed mode does not hold 72 dB of in-band SNDR at every corner.
  Its worst tone reads 71.88 dB at ff_hot in the model with seeds 6 to 10,
  OTA1 extracted and OTA2 as schematic (``make model-seeds`` on e959cf1).
  The conversion mode holds the row (electrical characteristics above).
