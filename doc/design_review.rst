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

Unless a line says otherwise, results come from the whole sign-off run
``signoff run signoff/khusar.toml`` of 2026-12-24 on the schematic (no block
is drawn yet, so no result comes from an extracted layout). Gain errors at
slow and fast come from ``make corners`` runs of the same day
(``signoff sim signoff/khusar.toml dac_weights --corner C --samples 0``),
also on the schematic.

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
       every corner. x_min_mv is -25.3 (tt), -21.3 (slow) and -25.1 (fast).
       hold_droop takes x from 0.7 V to -50 mV at fast 70 C and prints a
       droop difference of 0.0017 LSB (row hold_droop, at most 0.1).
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
     - comp_noise at 70 C: 0.058 (tt), 0.057 (slow), 0.061 LSB rms (fast),
       an estimate from .noise (see case 3 below). The model's ENOB runs are
       not built yet and are listed in signoff/pending.
   * - Cp of Cu/16 with no room for the pair
     - At Cu = 150 fF a pair sized for offset brings Cp to about 40 fF, and
       codes 2 and 253 read 0 and 255.
     - breaks dc_codes
     - Cu is 300 fF; the top-plate parasitic of t is topped up to Cu/16 with
       a MIM that tracks Cu, leaving about 8 fF for the pair.
     - dac_weights gain_error_lsb from the measured weights: +0.013 (tt),
       +0.031 (slow), -0.010 (fast); over 40 mismatch runs at tt it lies
       between +0.012 and +0.015. adc_dc codes 2 and 253 are exact at every
       corner. comp_offset offset sigma over 40 runs: 7.70 mV at tt (stretch
       row offset_sigma, at most 8), 7.81 mV at slow (make mc).
   * - Charge injection differs between the sides at the ends
     - At code 2 the two sampling switches turn off at 1.27 V and 0.42 V of
       overdrive; a long 0.42 by 1 µm switch leaves 0.22 LSB.
     - degrades margin
     - The top-plate switch is 0.42 by 0.6 µm (0.25 µm² of gate).
     - adc_dc codes 2 and 253 exact at tt, slow and fast. hold_droop at
       fast 70 C: 0.0017 LSB of droop difference between levels over the
       hold. t dips to -268 mV after a falling plate, and the t switch
       passes 0.010 fC while t is below ground (0.0008 LSB).
   * - Offset shift from current-factor mismatch at short L
     - A 1 by 0.35 µm pair has a shift sigma of about 4 mV against the
       2.7 mV limit, so about half of 40 runs pass.
     - breaks offset_shift
     - The input pair is 4 by 1 µm (lvt), in the L of 1 µm bins.
     - comp_offset at slow over 40 runs: 40 of 40 pass (share 1.0), shift
       sigma 0.19 mV, largest shift 0.43 mV.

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
       0 failures.
       A planted fault in the logic is not built yet (signoff/pending).
   * - ENOB and settling not tied to the extracted array
     - 10 fF of coupling between the t and x wiring adds 3.3 % to the bridge
       and raises the LSB weights by 3.1 % (about 0.29 LSB rms), which takes
       ENOB to about 7.2 bits; schematic weights hold no such coupling.
     - degrades the binding ENOB row
     - dac_step and dac_weights name dac_array only as a cell, so sign-off
       simulates the extracted netlist, with mismatch on every MIM unit, once
       the array is drawn; the model's ENOB runs take their weights from that
       run. The rule stands in the headers of both benches.
     - Not built yet: the drawn array, the model and its weight run. Listed
       in signoff/pending (dac_array_layout, extracted_settle,
       extracted_ratios, model_sine). dac_settle is met on the schematic
       only: 213 ns at slow.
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
     - comp_noise at 70 C: T is 57.7 and 37.8 ns (tt), 151.9 and 79.6 ns
       (slow), 24.4 and 19.3 ns (fast) at 0.35 V and near 0 V; the worse
       noise is 0.058, 0.057 and 0.061 LSB rms. It is an estimate: ngspice
       has no periodic noise analysis, and latch noise after T is not
       counted.

3 Found while building
----------------------

Comparator kickback at fast, found by adc_dc (codes 2, 19, 30, 225, 236 and
253 one LSB inward with a wide tail), is kept in the design notes with its
cause and fix; with the current-limited tail all 16 codes are exact at every
corner.
