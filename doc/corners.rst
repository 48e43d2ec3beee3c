.. ============================================================================
.. corners.rst  --  corner, crossing and mismatch runs and their results
.. ============================================================================

Corners, crossings and mismatch
===============================

This page records the corner and mismatch figures of the clean-clone CI run
of 2026-12-25 and the runs made outside CI: the crossings of the
specification's ranges (``make crossings``) and the mid-scale sweep on
transistors (``make sweep``). Each table names the run that made it. Every
analog block is simulated from its extracted layout (sample switches, DAC
arrays, drivers, comparator and level shifter); the kit's logic cells stay
schematics. signoff labels each of its row lines "met on the schematic" even
where a bench holds extracted blocks.

1 Crossings
-----------

Run: ``make crossings JOBS=4`` of 2026-12-25 (16 min 32 s of wall time and
70 min 40 s of CPU), on the design with the 6 µm restore devices, the
common-centroid comparator with balanced clock couplings and the minimum
output pull-up of the level shifter. Each block's shortest bench, adc_dc's 16
code centres and adc_mid run at each crossing of crossings/crossings.toml
with nominal devices. The slow corner is the locked one. The figures are
signoff's own row lines. "missed" marks a row that the crossing breaks.

comp_noise is not among the benches: its row runs it at 70 C whatever the
crossing, so the comparator is crossed with comp_offset (decision time) and
comp_memory instead. adc_mid runs twice at each crossing, once as the
crossing gives and once with vdd at 0.75 V. signoff sim judges adc_dc's power
row at every crossing it is given, but the specification sets power at
typical only, so the power figures below are records.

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
     - 721.4 ns
     - 713.6 ns
     - 25.12 ns
     - 721.4 ns
     - 15.18 ns
     - 81.47 ns
     - 32.20 ns
   * - comp_memory memory_lsb (decision_memory, at most 0.1 LSB)
     - 0.03973 LSB
     - 0.04464 LSB
     - 0.001786 LSB
     - 0.03973 LSB
     - 0.0004464 LSB
     - 0.001339 LSB
     - 0.0008929 LSB
   * - dac_step settle, ns (dac_settle, at most 1100 ns)
     - 17.65 ns
     - 21.32 ns
     - 11.91 ns
     - 14.15 ns
     - 15.15 ns
     - 13.05 ns
     - 16.37 ns
   * - hold_droop droop_lsb (hold_droop, at most 0.1 LSB)
     - 0.0002706 LSB
     - 0.0002670 LSB
     - 0.001907 LSB
     - 0.0002560 LSB
     - 0.001534 LSB
     - 0.0005224 LSB
     - 0.0005330 LSB
   * - adc_dc code_error_lsb of the 16 code centres (dc_codes, at most 1 LSB)
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
   * - adc_dc power_nw, a record (the power row holds at tt only)
     - 139.6 nW
     - 155.4 nW
     - 195.0 nW
     - 120.2 nW
     - 250.8 nW (printed as missed)
     - 146.0 nW
     - 152.7 nW
   * - adc_mid mid_error_lsb, then at vdd 0.75 V (mid_codes and mid_codes_low_supply, at most 0)
     - 0 LSB, 0 LSB
     - 0 LSB, 0 LSB
     - 0 LSB, 0 LSB
     - 0 LSB, 0 LSB
     - 0 LSB, 0 LSB
     - 0 LSB, 0 LSB
     - 0 LSB, 0 LSB

Every code centre converts exactly at every crossing, and so do adc_mid's
codes 127, 128 and its full-scale history inputs. At ff_passives_high (ff
devices, 0.9 V, 70 C, resistors and MIM high) adc_dc had converted code
centres 225, 236 and 253 one code low and adc_mid its full-scale input as
254, because the comparator's kick moved the floating top plates during the
last decision. The 6 µm restore devices mend it (design notes, "Kick on the
floating top plates at the last decision"). The MSB step now settles in
17.6 ns at slow against 228 ns before, since the up plates no longer hang on
weak devices while the top plate steps.

2 Corners
---------

Run: the clean-clone CI run of 2026-12-25, whose ``signoff run
signoff/khusar.toml`` simulates every bench at tt (tt, 0.8 V, 27 C), slow
(ss, 0.75 V, 0 C, R and C high) and fast (ff, 0.9 V, 70 C, R and C low),
except where a line names another run. Rows restricted to a corner are
judged there only.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (bench)
     - tt
     - slow
     - fast
   * - worst code error of 16 DC inputs (adc_dc)
     - 0 LSB
     - 0 LSB
     - 0 LSB
   * - start to end of conversion (adc_dc)
     - 9 clocks
     - 9 clocks
     - 9 clocks
   * - analog, reference and level-shifter power (adc_dc)
     - 145.4 nW (row, at most 250)
     - 139.6 nW
     - 231.4 nW
   * - of which level shifter, shift_nw (adc_dc)
     - 21.8 nW
     - 17.5 nW
     - 32.8 nW
   * - drive of switches, comparator clock and plate drivers, drive_nw (adc_dc)
     - 83.7 nW
     - 64.2 nW
     - 110.8 nW
   * - lowest LSB node x_min_mv (adc_dc)
     - -9.6 mV
     - -9.8 mV
     - -6.8 mV
   * - codes 127 and 128 after full scale (adc_mid)
     - 0 LSB
     - 0 LSB
     - 0 LSB, and 0 LSB at 0.75 V
   * - MSB step settled to 0.25 LSB (dac_step; tt and fast by ``signoff sim``)
     - 14.3 ns
     - 17.6 ns (row, at most 1100)
     - 11.9 ns
   * - worst DNL and worse end-transition error from nominal bit weights (dac_weights, ``signoff sim``)
     - 0.110 LSB, -0.121 LSB
     - 0.097 LSB, -0.024 LSB
     - 0.128 LSB, -0.234 LSB
   * - comparator decision at dec for 0.1 LSB after an opposite decision (comp_offset)
     - 53.1 ns
     - 721.4 ns
     - 15.2 ns
   * - first decision of a conversion at dec for 0.1 LSB, in place (comp_kick)
     - 59.4 ns
     - 801.9 ns (decision_time_in_place, at most 740, open)
     - 17.2 ns
   * - top-plate move before the latch fires at last decisions of 0.25 LSB (comp_kick)
     - 0.032 LSB
     - 0.017 LSB
     - 0.068 LSB (kick_error, at most 0.1)
   * - decisions against their residue's sign, of 64 a corner (comp_kick)
     - 0
     - 0
     - 0
   * - comparator memory (comp_memory)
     - 0.0013 LSB
     - 0.0397 LSB
     - 0.0004 LSB
   * - comparator noise at 70 C, estimate from .noise (comp_noise)
     - 0.049 LSB rms
     - 0.044 LSB rms
     - 0.056 LSB rms
   * - comparator systematic offset (comp_trip, signoff/comparator.toml)
     - 0.049 mV
     - 0.029 mV
     - 0.068 mV
   * - top-plate droop difference over a conversion (hold_droop; tt and slow by ``signoff sim``)
     - 0.0005 LSB
     - 0.0003 LSB
     - 0.0020 LSB (row, at most 0.1)

3 Mismatch
----------

Run: the same CI run, fixed-seed draws of the kit's mismatch models, one
draw per device (per finger of a drawn transistor, per unit of the array).

.. list-table::
   :header-rows: 1
   :widths: 40 24 36

   * - Figure (bench)
     - Limit (row)
     - Result
   * - share of runs with worst DNL at most 0.5 LSB (dac_weights at tt)
     - at least 0.95 (dnl_mismatch)
     - 40 of 40; worst DNL 0.106 to 0.125 LSB; worse end-transition error
       -0.123 to -0.120 LSB
   * - share of runs with the trip point within 0.5 LSB of its value at
       0.35 V at every decision's common mode (comp_offset)
     - at least 0.95 at slow (offset_shift), at fast (offset_shift_fast)
       and at fast with 0.75 V (offset_shift_fast_low_supply)
     - tt 40 of 40 (sigma 1.25 mV); slow 40 of 40 (0.60 mV); fast 34 of 40
       (1.94 mV, worst 4.28 mV), open; fast with 0.75 V 26 of 40 (2.90 mV,
       worst 6.59 mV), open
   * - untrimmed offset sigma at 0.35 V (comp_offset)
     - at most 8 mV (offset_sigma, stretch)
     - 7.17 mV (tt), 7.35 mV (slow), 6.92 mV (fast), 7.03 mV (fast,
       0.75 V)
   * - decision time at dec for 0.1 LSB over the draws (comp_offset)
     - at most 740 ns on nominal devices (decision_time)
     - slow 642 to 812 ns, sigma 33 ns. A draw prints no time when the
       +0.1 LSB step after the bracket end does not raise dec: 2 of 40 at
       tt
   * - model ENOB and missing codes (model_sine)
     - 7.3 bits in 21 of 40 at slow and 70 C (enob_mismatch); no missing
       code in 38 of 40 at fast (model_no_missing_fast)
     - slow and 70 C: 7.821 to 7.904 bits, 40 of 40, no missing code;
       fast: 7.777 to 7.883 bits, no missing code in 40 of 40
   * - worst DNL over 40 draws at the planned MIM mismatch, 2.8 % over the
       square root of the area in µm² (measure/dnl_whatif.py on the nominal
       weights at tt, seed 2800)
     - none (what-if, not a row)
     - 0.279 LSB; 40 of 40 draws within 0.5 LSB

The what-if fits Cu, the bridge and the parasitics of t and x to the nominal
measured weights (Cp 18.5 fF, worst residual 0.0064 LSB), then draws each
unit's error at 0.231 % (2.8 %/sqrt(146.4 µm²)) and computes the DNL with
the project's own code (measure/dac_linearity.py). It is not the kit's
model, which sign-off simulates.

4 Mid-scale sweep
-----------------

Run: ``make sweep`` of 2026-12-25 (6 min 28 s of wall time, 29 min 28 s of
CPU), on the design before the restore devices were widened and the
comparator was redrawn; it was not rerun on this design. adc_sweep converts 37 inputs from -4.5 to +4.5 LSB in quarter-LSB
steps around mid-scale on the whole converter at fast and at fast with vdd
at 0.75 V, under three fixed-seed mismatch draws each (the stretch rows of
records/sweep.toml, which gate nothing). measure/code_widths.py gives each
code's width from the quarter-LSB steps, so a width is known to 0.25 LSB
and the two end codes are cut by the sweep. The codes seen move with each
draw's offset (6 mV sigma). No draw misses a code.

.. list-table::
   :header-rows: 1
   :widths: 18 8 16 10 48

   * - Corner
     - Draw
     - Codes seen
     - Missing
     - Width of each inner code (LSB)
   * - fast
     - 1
     - 125 to 133
     - 0
     - 126: 1.00, 127: 1.50, 128: 0.75, 129: 1.00, 130: 1.00, 131: 1.00, 132: 1.00
   * - fast
     - 2
     - 122 to 130
     - 0
     - 123: 1.00, 124: 1.00, 125: 1.00, 126: 1.00, 127: 1.00, 128: 1.25, 129: 1.00
   * - fast
     - 3
     - 123 to 131
     - 0
     - 124: 1.00, 125: 1.00, 126: 1.00, 127: 0.75, 128: 1.50, 129: 1.00, 130: 1.00
   * - fast, vdd 0.75 V
     - 1
     - 125 to 134
     - 0
     - 126: 1.00, 127: 1.75, 128: 0.50, 129: 1.00, 130: 1.00, 131: 1.00, 132: 1.00, 133: 1.00
   * - fast, vdd 0.75 V
     - 2
     - 122 to 130
     - 0
     - 123: 1.00, 124: 1.00, 125: 1.00, 126: 1.00, 127: 1.00, 128: 1.25, 129: 1.00
   * - fast, vdd 0.75 V
     - 3
     - 122 to 131
     - 0
     - 123: 0.75, 124: 1.00, 125: 1.00, 126: 1.00, 127: 0.75, 128: 1.75, 129: 1.00, 130: 1.00
