.. ============================================================================
.. design_review.rst  --  faults found in the plan and the runs that cover them
.. ============================================================================

Design review
=============

The faults below were found by reading the plan and the specification before
any circuit existed: six in the first review of the architecture (Khusar
design review of the architecture, sections 1 to 6), and three cases in a
second review of the plan. Each has the failing case, its severity, the fix
or the reason for none, and the run that covers it with its present result.

Results in the first four tables come from ``make corners``, ``make mc`` and
the review runs of the first cut (2026-12-25), unless a line names another
run. Those runs simulated the schematic of the sample switch, drivers,
comparator and level shifter, with the extracted DAC array where a bench
holds the array, and the comparator before its offset mend. The results of
the drawn and extracted core are in section 5, in the datasheet and in the
Corners, crossings and mismatch document.

1 First review of the architecture
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 24 10 22 30

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Test or run, present result
   * - LSB node x below ground
     - Code 30 (or 225): with x sampled at the input, the four falling LSB
       plates take x to -0.58 V, its switch and junction conduct and the code
       moves.
     - breaks function
     - x is reset to vrefp while the input is sampled (sample_switch has a
       vrefp port), so x stays between 0 and 0.7 V and its level drops out
       of every decision.
     - adc_dc converts codes 30 and 225 at tt, slow and fast: both exact at
       every corner. x_min_mv is -17 (tt), -13 (slow) and -26 (fast).
       hold_droop takes x from 0.7 V to -36 mV at fast 70 C and prints a
       droop difference of 0.0021 LSB (row hold_droop, at most 0.1).
   * - eoc_clocks without margin
     - Timed as a time from the sampling edge, 1 ns of output delay reads
       9.0005 clocks, over the limit of 9.
     - breaks a row at every corner
     - eoc_clocks counts rising clock edges from the edge that samples start
       to the edge that launches eoc.
     - adc_dc prints eoc_clocks as an edge count: 9 at tt, slow and fast.
       The logic's self-checking bench (logic_bench) checks eoc at the ninth
       edge: 0 failures.
   * - ENOB budget taken at full scale
     - A comparator at its 0.25 LSB limit beside the plan's other errors
       gives ENOB 7.22 at -0.5 dBFS, under the 7.3-bit median.
     - degrades margin on the binding row
     - The comparator is designed for 0.12 LSB at 70 C.
     - comp_noise at 70 C: 0.063 (tt), 0.061 (slow), 0.068 LSB rms (fast),
       an estimate from .noise (see case 3 below). The model's ENOB with the
       block runs' noise: 7.889 bits at tt (model_sine, ``make model``), and
       7.842 to 7.898 bits over 40 mismatch draws at slow, 70 C.
   * - Cp of Cu/16 with no room for the pair
     - At Cu = 150 fF a pair sized for offset brings Cp to about 40 fF, and
       codes 2 and 253 read 0 and 255.
     - breaks dc_codes
     - Cu is 300 fF; the top-plate parasitic of t is topped up to Cu/16 with
       a MIM that tracks Cu, leaving about 8 fF for the pair.
     - dac_weights gain_error_lsb from the measured weights of the
       extracted array, with the top-up resized on its parasitic of t:
       +0.011 (tt), +0.055 (slow), -0.043 (fast); over 40 mismatch runs at
       tt it lies between +0.010 and +0.013. adc_dc codes 2 and 253 are
       exact at every corner. comp_offset offset sigma over 40 runs: 7.78 mV
       at slow (``make mc``; stretch row offset_sigma, at most 8), 7.60 mV at
       tt and 7.44 mV at fast (``signoff sim``, 40 samples).
   * - Charge injection differs between the sides at the ends
     - At code 2 the two sampling switches turn off at 1.27 V and 0.42 V of
       overdrive; a long 0.42 by 1 µm switch leaves 0.22 LSB.
     - degrades margin
     - The top-plate switch is 0.42 by 0.6 µm (0.25 µm² of gate).
     - adc_dc codes 2 and 253 exact at tt, slow and fast. hold_droop at
       fast 70 C: 0.0021 LSB of droop difference between levels over the
       hold. t dips to -217 mV after a falling plate, and the t switch
       passes 0.007 fC while t is below ground (0.0005 LSB).
   * - Offset shift from current-factor mismatch at short L
     - A 1 by 0.35 µm pair has a shift sigma of about 4 mV against the
       2.7 mV limit, so about half of 40 runs pass.
     - breaks offset_shift
     - The input pair is 4 by 1 µm (lvt), in the L of 1 µm bins.
     - comp_offset at slow over 40 runs: 40 of 40 pass (share 1.0), shift
       sigma 0.26 mV, largest shift 0.55 mV. At fast, where no row is set,
       the shift sigma is 3.8 mV (section 4).

2 Second review of the plan
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 24 10 22 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, present result
   * - Late decision switches both sides or neither
     - Just above 0 V (code 128) the MSB decision resolves near edge 2. If
       dec fed the result bit, dac_p[6] and dac_n[6] through separate flops,
       they could capture different values, and both 64-unit plates or
       neither would fall: codes 191 or 192. RTL simulation cannot show it,
       because every flop sees the same dec.
     - breaks function (64 LSB)
     - Each decision is captured by exactly one flop, and the result bit and
       both plate controls are taken from its output
       (dac_p = decided & decision, dac_n = decided & ~decision), so exactly
       one side falls whatever the flop resolves to.
     - The structure is in the SAR logic. The logic's self-checking bench
       fails if a bit of dac_p and the same bit of dac_n are set together at
       any decision edge, or if a plate other than the decided one falls:
       0 failures. The bench now runs the logic inside the real-number model.
       The planted fault logic_plate_lower_side (plate controls swapped
       between the sides) makes it count 2815 failures on a patched copy.
   * - ENOB and settling not tied to the extracted array
     - 10 fF of coupling between the t and x wiring adds 3.3 % to the bridge
       and raises the LSB weights by 3.1 % (about 0.29 LSB rms), which takes
       ENOB to about 7.2 bits; schematic weights hold no such coupling.
     - degrades the binding ENOB row
     - dac_step and dac_weights name dac_array only as a cell, so sign-off
       simulates the extracted netlist, with mismatch on every MIM unit, once
       the array is drawn; the model's ENOB runs take their weights from that
       run. The rule stands in the headers of both benches.
     - The array is drawn (layout/dac_array.py) and every bench that holds
       it simulates the extracted netlist, which keeps one MIM per drawn
       unit. The shield holds t-x coupling to 0.67 fF; a route of x laid
       over t (the planted fault dac_x_over_t) raises it to 8.8 fF and the
       array's own row dac_ratios catches it. dac_settle on the extracted
       array: 228.1 ns at slow. model_sine runs dac_weights on the extracted
       array in each of its runs, with the same mismatch draw as its other
       block runs, and feeds the weights to the model.
   * - Noise bench with no valid operating point or bandwidth
     - .noise of a comparator held in evaluation linearises a settled latch,
       and the stop frequency alone decides whether 0.25 LSB is met
       (0.06 LSB to 10 MHz, 0.6 LSB to 1 GHz for the same pair).
     - makes the row's figure arbitrary
     - comp_noise holds da and db at the level they pass half way through
       the integration time T, taken from a transient at the same common
       mode, reads the pair's output current noise, and weights the input
       density by sinc²(πfT), which is density/(2T) for white noise. It does
       this at 0.35 V and near 0 V and prints the worse value.
     - comp_noise at 70 C: T is 31.8 and 18.6 ns (tt), 91.7 and 39.8 ns
       (slow), 12.7 and 9.5 ns (fast) at 0.35 V and near 0 V; the worse
       noise is 0.063, 0.061 and 0.068 LSB rms. It is an estimate: ngspice
       has no periodic noise analysis, and latch noise after T is not
       counted.

3 Found while building
----------------------

Comparator kickback at fast, found by adc_dc (codes 2, 19, 30, 225, 236 and
253 one LSB inward with a wide tail), is kept in the design notes with its
cause and fix; with the current-limited tail all 16 codes are exact at every
corner. Later failures met while drawing the array and repairing the first
cut are kept there too.

4 Review of the first cut
-------------------------

The first cut was reviewed by running the landed project (``signoff sim`` on
single benches, a clean-clone CI run, copies of decks with more nodes saved)
and by reading its netlists. The runs named below are of 2026-12-25 on the
present design: schematic sample switch, drivers, comparator and level
shifter, and the extracted DAC array wherever a bench holds the array.

.. list-table::
   :header-rows: 1
   :widths: 14 24 10 22 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, present result
   * - MSB decided by the solver at fast, hot and low supply
     - adc_dc at fast, 0.75 V converted code centres 127 and 128 the wrong
       way round and still met dc_codes (1 LSB); with reltol 1e-5 its codes
       were exact.
     - hides the converter's real margin
     - The whole-converter benches run at reltol 1e-4, and
       ``--at tight=1`` runs them at 1e-5. adc_mid converts a quarter LSB
       either side of mid-scale, each right after full scale of the other
       sign, and is a row of the project's own (mid_codes, at most 0) at the
       three corners and at fast with 0.75 V (mid_codes_low_supply).
     - adc_dc at fast, 0.75 V: 16 codes exact at reltol 1e-4 and equal to
       those of the 1e-5 run (``signoff sim ... adc_dc --corner fast --at
       vdd=0.75``, with and without ``--at tight=1``). adc_mid: 0 LSB at
       tt, slow and fast and at fast with 0.75 V (``make corners`` and
       ``signoff sim ... adc_mid --corner fast --at vdd=0.75``), and at all
       six crossings. adc_kick, run once outside CI from
       review/khusar_review.toml, saves the comparator's nodes over
       conversions 7 to 10 and repeats them with the comparator held in
       reset and ideal decisions: the top-plate difference left by the
       comparator is at most 0.0009 LSB (tt), 0.0005 LSB (slow) and
       0.0008 LSB (fast, 0.75 V), against 0.1 LSB. The latch, drain and
       output differences at each clock are at most 0.008 mV, so the
       shifter's held state does not load the outputs unevenly. The tail
       node starts each evaluation anywhere over 262 to 347 mV, with no
       effect on the plates left. The plates move up to 0.54 LSB late in
       an evaluation (fast, 0.75 V), after the latch has decided, and that
       move is gone by the next decision.
   * - Decision time not measured
     - comp_offset judged the sign of xa - xb, long before the outputs
       resolve; at slow the outputs crossed vdd/2 933 ns after the clock
       for 0.1 LSB, in a 1111 ns evaluation.
     - breaks function at slow if the flop misses the decision
     - comp_offset judges each decision at dec, after the level shifter,
       and prints decision_ns for 0.1 LSB of both signs at both common
       modes. Row of the project's own decision_time, at most 740 ns,
       leaving a third of the evaluation for setup and margin. The
       comparator was made faster at slow (design notes, "Decision time at
       slow") with the current-limited tail kept.
     - decision_ns 70 (tt), 651 (slow), 21 ns (fast) (comp_offset,
       ``make corners``); over the 40 mismatch runs at slow 591 to 732 ns
       (``make mc``). Kickback codes at fast: adc_dc exact at every corner.
   * - Level shifter and drive left out of the power figure
     - power_nw counted vdd and vrefp only; the shifter took 20.9 nW from
       vdig and the kit buffers 61 nW.
     - understates a row
     - The level shifter has its own supply in the fixture and is counted
       in power_nw (shift_nw printed alone); the drive of the sampling
       switches, comparator clock and plate drivers is printed as
       drive_nw, a separate figure stated in the README.
     - adc_dc at tt: power_nw 126.6 nW (limit 250), of which shift_nw
       20.6 nW; drive_nw 60.8 nW (``make corners``).
   * - MIM mismatch six times smaller in the model than in the plan
     - 0.47 % against 2.8 % over the square root of the area in µm², so
       dnl_mismatch's 40 of 40 says little about a pessimistic process.
     - understates a risk
     - Rows stay on the simulated model. ``make mc`` also prints the worst
       DNL over the same 40 draws with unit errors at 2.8 %/sqrt(area),
       computed from the measured nominal weights by the project's own DNL
       code, and says that it is a what-if.
     - ``make mc``: 40 of 40 runs within 0.5 LSB on the kit's model (worst
       DNL 0.095 to 0.124 LSB, extracted array at tt); the what-if at
       2.8 %/sqrt(area) gives a worst DNL of 0.265 LSB, 40 of 40 draws
       within 0.5 LSB (seed 2800).
   * - Top plate below ground
     - When the MSB plate falls, the plates still held high follow t on
       their weak restore devices and t undershoots to about -0.24 V for 10
       to 100 ns.
     - may leak charge through the off switch
     - adc_dc prints t_min_mv beside x_min_mv, and hold_droop takes t
       through the undershoot at fast, 70 C and counts the charge through
       the t switch while t is below ground.
     - t_min_mv from adc_dc: -316 (tt), -374 (slow), -281 mV (fast) on the extracted array (``make corners``). hold_droop
       at fast: droop difference 0.0021 LSB (row hold_droop, at most
       0.1), charge below ground 0.007 fC; at the six crossings the
       droop is at most 0.0021 LSB.
   * - Comments that disagreed with their devices
     - dac_driver's restore device was said to settle 4 Cu where b3 carries
       8 Cu; the comparator pair's gate was given as 8 fF, which holds only
       in reset.
     - misleads the next designer
     - Comments corrected: the restore device brings b3 (8 Cu) to within
       1 mV of vrefp in about 1.7 µs at slow; the pair's gate is about 8 fF
       in reset and 33 fF of oxide when inverted.
     - Read in spice/dac_driver.spice and spice/comparator.spice.
   * - CI time
     - A clean-clone CI run took 14 minutes and 87 CPU minutes, most of it
       comp_offset's 80 runs at about 80 s each.
     - CI over budget once the model lands
     - Each offset search run stops once the decision reaches dec or the
       outputs settle, so a run lasts about 3 s. CI prints each bench's run
       count and time from its run folders.
     - comp_offset: 41 runs in 118 s at slow (``make mc``). The CI
       log prints the run count and time of every bench and fault rerun.
       Clean-clone CI with an empty HOME, 2026-12-25: 2 min 45 s of wall
       time and 16 min 7 s of CPU on 8 cores, SIGNOFF PASS for dac_array and
       SIGNOFF OPEN for khusar with only the model's and the logic flow's
       rows open. comp_offset took 83 runs in 230 s, adc_dc 3 runs in
       213 s.
   * - Over-range input printed a wrong ideal code
     - ``make tt VIN=0.75`` printed "ideal 265" beside code 255.
     - misleads the user
     - The ideal code is clipped to 0 to 255.
     - tests/test_adc_codes.py checks the clipped ideal codes for inputs of
       ±0.75 V.

Found in the same review, by comp_memory (a row of the project's own,
decision_memory, at most 0.1 LSB): the comparator kept 0.80 LSB of memory at
slow, fixed by shorting the latch sources in reset (design notes,
"Comparator memory at slow"); the missing short is the planted fault
comparator_no_equalizer, which the row catches at slow (0.80 LSB). Also
found, and not a row: at fast the offset shift over the common-mode range has
a sigma of 3.8 mV over 40 runs (half of them over 0.5 LSB); the locked
offset_shift row is set at slow only, where 40 of 40 pass. The first cut's
comparator showed 4.1 mV at fast in the same bench.

5 Review of the built converter
-------------------------------

The built converter (the first cut with its drawn array) was reviewed by
running single benches with ``signoff sim``, benches of the review's own on
copies of the project, and a clean clone. Each case below has the run or test
that now covers it. Results are on the extracted core: every analog block is
drawn and simulated from its extraction.

.. list-table::
   :header-rows: 1
   :widths: 14 24 10 22 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, present result
   * - Missing codes at fast under mismatch
     - At fast the decisions fall at top-plate common modes from 0.35 V down
       to a few mV. Near 0 V the gain ahead of the comparator's drivers fell
       from about 5 to 1.4, so their mismatch reached the input: the trip
       point moved by more than 0.5 LSB in 20 of 40 runs at fast and in 27
       of 40 at fast with 0.75 V, and one of three transistor draws missed
       code 128. offset_shift is set at slow, where the shift is small.
     - missing codes inside the specification's ranges
     - comp_offset searches the trip point at all eight decisions' common
       modes and prints the worst difference from the one at 0.35 V. Rows
       of the project's own at fast and at fast with 0.75 V. The comparator
       was mended (design notes, "Offset shift at fast under mismatch"):
       drivers of high W/L with a footer, a wider pair and a faster latch.
     - comp_offset over 40 runs (CI of 2026-12-25, extracted comparator): within
       0.5 LSB in 40 of 40 at slow, 40 of 40 at tt, 39 of 40 at fast
       (offset_shift_fast met) and 30 of 40 at fast with 0.75 V
       (offset_shift_fast_low_supply, open in signoff/pending after three
       recorded attempts). The transistor sweep of ``make sweep`` is
       recorded in the corners document.
   * - Model trip point linear in common mode
     - The model took the trip point as linear between 0.35 V and 2.7 mV,
       where the transistors put most of the shift below 0.1 V. On one draw
       the linear form gave 7.65 bits and 4 missing codes where the
       measured points gave 7.14 bits and 18.
     - the model hides the case above
     - The model takes the trip point at each of the eight common modes from
       the same comp_offset run and interpolates between neighbours.
       model_sine also converts a ramp of 16 conversions a code. Row of the
       project's own, model_no_missing_fast: no missing code in at least
       38 of 40 draws at fast.
     - model_sine over 40 draws at fast (CI of 2026-12-25): no missing
       code in 40 of 40 (model_no_missing_fast met), ENOB 7.784 to 7.878
       bits; at slow and 70 C 40 of 40 at 7.3 bits or more (7.798 to
       7.904 bits) and no missing code.
   * - ``make tt VIN=0.31`` broken
     - adc_dc's single-input path built a one-element vector, which ngspice
       refuses to index ("indexing a scalar (inputs)").
     - the specification's own example fails
     - A single input is converted from a two-element vector with the
       conversion count set to one, for any sign of input.
     - tests/test_make_tt.py runs ``make tt VIN=0.31`` in ``make test``
       and CI, and fails unless it prints code 184. ``make tt VIN=-0.31``
       prints code 71.
   * - Repeated times from wrdata
     - On a 37-input sweep wrdata wrote two rows with the same time (9
       significant digits), and measure/adc_codes.py stopped with "time
       does not increase".
     - a longer run cannot be read
     - The decks set numdgt to 16, so wrdata writes 17 digits. A time that
       repeats or goes back is still refused.
     - tests/test_adc_codes.py: a repeated and a decreasing time are
       refused, and two times alike to 10 digits but apart at 17 are read.
   * - Routes between blocks without wire load
     - The top-plate routes from the arrays to the switches and the
       comparator, the LSB nodes and the bottom-plate routes carried no
       estimate in sar_core.
     - understates the top-plate parasitic
     - sar_core holds a capacitor to vss for each route between blocks
       (core_routes): tp and tn 1.7 fF (20 µm of met3 for arrays facing each
       other across the switches and the comparator), xp and xn 4 fF (45 µm
       of met5), each bottom plate 1.7 fF. dac_weights includes them.
     - dac_weights end-transition error -0.097 LSB (tt), +0.004 LSB (slow),
       -0.207 LSB (fast) on the extracted core after the top-up of t was
       removed (design notes, "End-transition error past its budget once the
       comparator was drawn"); with the top-up it had reached -0.37 LSB at
       fast. adc_dc exact at every corner (CI).
   * - Crossing of slow with the highest logic supply
     - The crossings table lacked slow with vdig at 1.95 V.
     - a corner of the ranges not run
     - Crossing slow_vdig_high added to crossings/crossings.toml.
     - ``make crossings`` on the design of the CI run: every row met at
       slow_vdig_high (decision 693 ns, memory 0.046 LSB, settling 228 ns,
       droop 0.0009 LSB, adc_mid exact). At ff_passives_high adc_mid reads
       its full-scale history input as code 254 for 255 (mid_codes 1 LSB),
       not mended and listed in signoff/pending (Corners, crossings and
       mismatch, section 1).

6 Review of the drawn converter
-------------------------------

The drawn converter, with every block simulated from its extraction, was
reviewed with benches of the review's own on copies of the project. Each case
below has the run or test that now covers it and its present result. Results
are on the extracted core unless a line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 14 24 10 22 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, present result
   * - Kick turns the last decision at the top of the range
     - At ff_passives_high adc_dc converted code centres 225, 236 and 253
       one code low, and adc_mid its full-scale input as 254. When the tail
       turned on, the pair's channel charge kicked both floating top plates.
       The N side's up plates, held only by 0.55 µm restore devices, followed
       the kick, so tn moved 0.5 LSB further than tp while the last decision
       was taken.
     - wrong codes inside the specification's ranges
     - Restore devices of 6 µm, which hold an up plate about as hard as a
       fallen one (design notes, "Kick on the floating top plates at the
       last decision"). Rows of the project's own on comp_kick: kick_error
       (at most 0.1 LSB) and kick_decisions (none wrong) at tt, slow and
       fast. ``make crossings`` runs adc_dc at every crossing.
     - comp_kick (CI): worst move before the latch fires 0.032 LSB (tt),
       0.017 LSB (slow), 0.068 LSB (fast), every one of 64 decisions a
       corner right. ``make crossings``: adc_dc's 16 code centres and
       adc_mid exact at every crossing, ff_passives_high included
       (Corners, crossings and mismatch, section 1).
   * - The comparator benches cannot see the kick
     - comp_offset and comp_memory hold each input through 1 kOhm, so the
       top plates never float and one side's plates never hang on weak
       devices. decision_time, decision_memory and the offset rows are taken
       without the kick.
     - a failure mode outside every bench
     - comp_kick drives the extracted comparator on the extracted arrays and
       drivers from kit buffers, with the plates floating after the sample,
       in the patterns of both range ends and mid-scale. It also times the
       first decision of a conversion at 0.35 V with 0.1 LSB, as
       decision_time is taken, in the row decision_time_in_place.
       decision_memory is not taken in place.
     - comp_kick (CI): the first decision at slow turns dec 802 ns after
       the clock against 721 ns in comp_offset. comp_offset times a
       decision that follows an opposite one, after which the drivers'
       common source sits at -0.17 V (design notes, "Decision time in
       place"). decision_time_in_place is open in signoff/pending.
   * - Input pair and drivers interleaved, not common centroid
     - Each island held an A gate, the shared source and a B gate, so the
       inp gates centred 1.33 µm from the inn gates (drivers 0.48 µm), and
       within each island A's current ran one way and B's the other. inp and
       inn left on tracks at different heights (0.713 against 0.828 fF to
       vdd). The kit's mismatch model has no gradient term, so no
       simulation showed it.
     - offset from gradients that no run shows
     - Pair A B B A and drivers A B B A A B B A, with both centroids on the
       centre line, taps between islands, inp and inn and da and db on
       crossed tracks of equal length and vias. A transient of comp_kick
       then showed xa 3 mV below xb at each clock edge. The clock couplings
       of the latch were 18 to 21 aF apart and are now balanced within
       2.4 aF by open stubs (design notes, "Clock couplings heavier on one
       half of the latch").
     - inp and inn 2.270 and 2.265 fF of wiring in all. systematic_offset
       0.049 mV (tt), 0.029 mV (slow), 0.068 mV (fast) against 0.547 mV
       (``signoff run signoff/comparator.toml``), with the planted da detour
       still caught. The decision at slow takes 721.4 ns (comp_offset,
       ``signoff sim``) against 701.2 ns before.
   * - Power by block unknown
     - The power row gave one figure. The comparator drew three times as
       much at ff_passives_high as at tt, with no known cause, and the
       18 fF on dec was taken to be half of the level shifter's power.
     - no power budget by block
     - adc_dc prints each supply's power, and adc_idle, a copy that never
       starts a conversion, gives the static part. ``make power`` tables
       both at tt, slow, fast and ff_passives_high in the datasheet. The rise
       at ff is the latch PMOS leaking with vdd across it after each
       decision (design notes, "Comparator power at ff three times that at
       typical"). dec's 18 fF is a fifth of the level shifter's power, and
       about twice what a met2 route between the drawn blocks gives.
     - Power row 145.4 nW at tt (CI), 0.2 nW under its figure before this
       revision, after the level shifter's output pull-up was cut to the
       minimum to pay for the 6 µm restore devices (design notes, "Power
       row raised by the wider restore devices"). The table is in the
       datasheet, section 6.1 (``make power``).
   * - Bad input to ``make tt``
     - ``make tt VIN=abc`` ended in an ngspice error, and ``make tt
       VIN=2.5`` drove the N input to -0.9 V and printed code 255.
     - the user's command misleads
     - make tt checks VIN before it builds or simulates: a number of volts
       from -0.7 to 0.7, or a one-line error that says what is accepted.
     - tests/test_make_tt.py refuses abc and 2.5 with that line and no run,
       and converts 0.31 as code 184.
   * - Datasheet claims too wide
     - At sf, 0.75 V, 0 C, or common mode tens of mV high at slow,
       mid-scale codes fail. "Gain error" was one end's error.
     - misleads users
     - Datasheet section 3 states both, row renamed.
     - none, documents only
