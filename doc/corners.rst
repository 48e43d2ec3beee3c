.. ============================================================================
.. corners.rst  --  corner, crossing and mismatch runs and their results
.. ============================================================================

Corners, crossings and mismatch
===============================

This page records the runs made outside CI: the crossings of the
specification's ranges, ``make corners`` and ``make mc``. Each table names the
run that made it. Every run simulates the transistor schematic of the
sample switch, drivers, comparator and level shifter, with the DAC array taken
from its extracted layout wherever a bench holds the array (adc_dc, adc_mid,
dac_step, dac_weights, hold_droop); comp_offset, comp_memory and comp_noise
hold no array. signoff labels each of its row lines "met on the schematic"
even where the array is extracted; the view given here is the one the deck
simulated.

1 Crossings
-----------

Run: ``python3 crossings/run_crossings.py --jobs 6`` (what ``make crossings``
runs, with six runs at once in place of four, one ngspice thread each) of
2026-12-25, 2 min 23 s of wall time and
14 min 45 s of CPU. Each block's shortest bench runs at each crossing of
crossings/crossings.toml with nominal devices. The slow corner is the locked
one (ss, 0.75 V, 0 C, res and cap high). The verdicts are signoff's own row
lines; the figures are read from its figure line.

The slow_vdig_high column, the slow corner with the logic supply at its
highest, was added later by ``make crossings CROSSING=slow_vdig_high JOBS=1``
(2026-12-25, 4 min 5 s of wall time and 4 min 41 s of CPU). Its adc_mid runs
hold the route estimates of the analog core, which the other columns predate.

comp_noise is not among the benches: its row runs it at 70 C whatever the
crossing, so the comparator is crossed with comp_offset (decision time) and
comp_memory instead. adc_mid runs twice at each crossing, once as the
crossing gives and once with vdd at 0.75 V for the row mid_codes_low_supply.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Figure (row, limit)
     - slow
     - slow_vdig_high
     - fast_low_supply
     - ss_passives_low
     - ff_passives_high
     - vdd_low_vdig_high
     - vdd_high_vdig_low
   * - Conditions
     - ss, 0.75 V, 0 C, R and C high, vdig 1.6 V
     - ss, 0.75 V, 0 C, R and C high, vdig 1.95 V
     - ff, 0.75 V, 70 C, R and C low, vdig 1.95 V
     - ss, 0.75 V, 0 C, R and C low, vdig 1.6 V
     - ff, 0.9 V, 70 C, R and C high, vdig 1.95 V
     - tt, vdd 0.75 V, vdig 1.95 V, 27 C
     - tt, vdd 0.9 V, vdig 1.6 V, 27 C
   * - comp_offset decision_ns (decision_time, at most 740 ns)
     - 651.5
     - 651.4
     - 37.0
     - 651.5
     - 21.3
     - 103.2
     - 41.3
   * - comp_memory memory_lsb (decision_memory, at most 0.1 LSB)
     - 0.0013
     - 0.0013
     - 0.0004
     - 0.0013
     - 0.0004
     - 0.0004
     - 0.0004
   * - dac_step settle, ns (dac_settle, at most 1100 ns)
     - 228.1
     - 227.9
     - 61.3
     - 180.4
     - 77.4
     - 101.2
     - 101.4
   * - hold_droop droop_lsb (hold_droop, at most 0.1 LSB)
     - 0.0009
     - 0.0009
     - 0.0021
     - 0.0004
     - 0.0016
     - 0.0003
     - 0.0005
   * - hold_droop t_min_mv, x_min_mv (no limit)
     - -350, -37
     - -364, -40
     - -217, -36
     - -319, -33
     - -242, -41
     - -281, -38
     - -261, -35
   * - adc_mid mid_error_lsb (mid_codes and mid_codes_low_supply, at most 0)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0

Every row is met at every crossing; no block stopped working, so no case
was added as a row from the crossings. The decision times at slow and at
ss_passives_low agree to the printed digit: the input MIMs are the comparator
bench's only kit passives, and the decision time does not move with them.

2 Corners
---------

Run: ``make corners`` of 2026-12-25 (every bench of the sign-off
configuration at tt, slow and fast, nominal devices, one after another, then
comp_noise at tt and 70 C), log in build/corners.log. The corners are the
locked ones: tt at 0.8 V and 27 C, slow at ss, 0.75 V, 0 C, fast at ff,
0.9 V, 70 C. Rows restricted to a corner are judged there only by the whole
sign-off run; the other corners' figures are given for reference.

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - Figure (bench, view)
     - Limit (row)
     - tt
     - slow
     - fast
   * - worst code error of 16 DC inputs (adc_dc, extracted array)
     - at most 1 LSB (dc_codes)
     - 0
     - 0
     - 0
   * - start to end of conversion (adc_dc)
     - at most 9 clocks (eoc_clocks)
     - 9
     - 9
     - 9
   * - analog, reference and level-shifter power (adc_dc)
     - at most 250 nW (power, tt)
     - 126.6 nW
     - 124.4 nW
     - 174.9 nW
   * - of which level shifter, shift_nw (adc_dc)
     - none
     - 20.6 nW
     - 15.4 nW
     - 50.8 nW
   * - drive of switches, comparator clock and plate drivers, drive_nw (adc_dc)
     - none
     - 60.8 nW
     - 46.8 nW
     - 83.3 nW
   * - lowest top plate t_min_mv, lowest LSB node x_min_mv (adc_dc)
     - none
     - -316, -17 mV
     - -374, -13 mV
     - -281, -26 mV
   * - codes 127 and 128 after full scale (adc_mid, extracted array)
     - at most 0 LSB (mid_codes)
     - 0
     - 0
     - 0
   * - as above, vdd 0.75 V (adc_mid)
     - at most 0 LSB (mid_codes_low_supply, fast)
     - 0
     - 0
     - 0
   * - MSB step settled to 0.25 LSB (dac_step, extracted array)
     - at most 1100 ns (dac_settle, slow)
     - 101.3 ns
     - 228.1 ns
     - 61.3 ns
   * - worst DNL from measured bit weights (dac_weights, extracted array)
     - at most 0.5 LSB (dnl_mismatch, with mismatch)
     - 0.097 LSB
     - 0.085 LSB
     - 0.111 LSB
   * - gain error from bit weights (dac_weights)
     - none; within 0.1 LSB by design
     - +0.011 LSB
     - +0.055 LSB
     - -0.043 LSB
   * - comparator decision at dec for 0.1 LSB (comp_offset, schematic)
     - at most 740 ns (decision_time)
     - 69.7 ns
     - 651.5 ns
     - 21.3 ns
   * - comparator memory (comp_memory, schematic)
     - at most 0.1 LSB (decision_memory)
     - 0.0004 LSB
     - 0.0013 LSB
     - 0.0004 LSB
   * - comparator noise at 70 C, estimate from .noise (comp_noise, schematic)
     - at most 0.25 LSB rms (comp_noise)
     - 0.063
     - 0.061
     - 0.068
   * - top-plate droop difference over a conversion (hold_droop, extracted array)
     - at most 0.1 LSB (hold_droop, fast)
     - 0.0003 LSB
     - 0.0009 LSB
     - 0.0021 LSB
   * - charge through the t switch below ground (hold_droop)
     - none
     - 0.008 fC
     - -0.011 fC
     - 0.007 fC

CPU time of each bench at one corner, one thread, from the run folders of
the same run (``python3 .ci/run_times.py`` on each folder): adc_dc 83 s, adc_mid 22 s a run (two runs, one at
0.75 V), dac_step 25 s, hold_droop 17 s, comp_memory 29 s (fast),
dac_weights 3 s (tt), and comp_offset 41 runs in 118 s at slow with mismatch
(``make mc``). The whole ``make corners`` took 10 min 13 s of wall time and
14 min 21 s of CPU with ``make mc`` after it.

3 Mismatch
----------

Run: ``make mc`` of 2026-12-25, log in build/mc.log. Fixed-seed draws of the
kit's mismatch models: 40 runs of dac_weights at tt on the extracted array
(one mismatch draw per MIM unit), 40 runs of comp_offset at slow, then a
what-if on the nominal weights.

.. list-table::
   :header-rows: 1
   :widths: 40 24 36

   * - Figure (bench, view)
     - Limit (row)
     - Result
   * - share of runs with worst DNL at most 0.5 LSB (dac_weights at tt,
       extracted array)
     - at least 0.95 (dnl_mismatch)
     - 40 of 40; worst DNL 0.095 to 0.124 LSB; gain error +0.010 to
       +0.013 LSB
   * - share of runs with offset shift below 0.5 LSB (comp_offset at slow,
       schematic)
     - at least 0.95 (offset_shift)
     - 40 of 40; shift -0.55 to +0.55 mV, sigma 0.26 mV
   * - untrimmed offset sigma (comp_offset at slow)
     - at most 8 mV (offset_sigma, stretch)
     - 7.78 mV at 0.35 V, 7.71 mV near 0 V
   * - decision time at dec for 0.1 LSB (comp_offset at slow, 40 runs)
     - at most 740 ns on nominal devices (decision_time)
     - 591 to 737 ns, sigma 38 ns; the row judges the nominal devices
       (651.5 ns), and the slowest draw comes within 3 ns of the limit
   * - worst DNL over 40 draws at the planned MIM mismatch, 2.8 % over the
       square root of the area in µm² (measure/dnl_whatif.py, a what-if on
       the nominal weights of the extracted array at tt, seed 2800)
     - none (what-if, not a row)
     - 0.265 LSB; 40 of 40 draws within 0.5 LSB

The what-if fits Cu, the bridge and the parasitics of t and x to the nominal
measured weights (worst residual 0.0048 LSB), then draws each unit's error at
0.231 % (2.8 %/sqrt(146.4 µm²)) and computes the DNL with the project's own
code (measure/dac_linearity.py). It is not the kit's model, which sign-off
simulates.

Outside these runs: comp_offset over 40 runs at tt gives an offset sigma of
7.60 mV and at fast 7.44 mV (``signoff sim ... comp_offset --corner C
--samples 40``, 2026-12-25). At fast the offset shift has a sigma of 3.8 mV
and 20 of 40 runs pass 0.5 LSB; the locked offset_shift row is set at slow
only. The first cut's comparator gave 4.1 mV at fast in the same bench, so
this is not new; it is kept here as a known weakness for the model's ENOB
runs.
