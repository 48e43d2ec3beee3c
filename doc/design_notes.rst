.. ============================================================================
.. design_notes.rst  --  design failures met during the first cut
.. ============================================================================

Design notes
============

Each failure met while building the first cut is kept here with its cause and
its fix. All runs are schematic simulations unless a note says otherwise.

1 Capacitor array and drivers
-----------------------------

Gain error of +0.22 LSB at the first weight run
   The top-up MIM on t was sized with a placeholder comparator that presented
   about 3 fF in place of the real input capacitance of about 8 fF. With the
   real comparator as the load the gain error is +0.013 LSB at typical
   (dac_weights, schematic). The top-up must be resized whenever the
   comparator input changes.

Negative top-plate parasitic from an AC run
   imag(V) at 1 MHz is distorted by the pull-up resistance in series with the
   bottom plates. The parasitic of t is taken from imag(Y) at 10 kHz instead.

Slow weight runs
   A 1 ns time step took about 13 s a run. A 10 ns step gives the same weights
   to 0.1 µV (compared with 0.25 ns) in about 5 s, which keeps the 40-run
   mismatch rows short.

MIM mismatch in the kit model is far below the planned figure
   The plan took MIM mismatch as 2.8 % over the square root of the area in
   µm², which is 0.23 % for a 12.1 by 12.1 µm unit. The kit's
   cap_mim_m3_1 model, which sign-off simulates, scales its capacitance by
   1 + AGAUSS(0, 1) · sw_mm_cmim / sqrt(area in µm²) with sw_mm_cmim of
   4.7e-3 among the kit's global model parameters (read under PDK_ROOT): 0.47 %,
   or 0.039 % a unit. The 40 mismatch runs of dnl_mismatch therefore draw
   about six times less spread than the plan assumed; their worst DNL is
   0.039 LSB (signoff run, schematic). The array is sized for the planned
   figure and is not made smaller on the strength of the model.

2 SAR logic and cosimulation
----------------------------

Cosimulation library without a name
   ngspice's vlnggen names the library after the first .v source and finds none
   among .sv sources, so it writes a library called .so. The build renames it
   to build/cosim/sar_logic.so and fails, printing the log, when it is missing.

Logic testbench reference one edge out
   The testbench's own edge counter checked for edge 9 before counting the new
   edge. The counter is advanced first.

Input race in the back-to-back test
   The new input was applied at the instant the model captured the held
   input. The stimulus now waits a quarter period.

One logic instance a simulation
   The C++ shim that vlnggen compiles into every library keeps its state in
   static storage, so one simulation can hold only one instance of the logic.
   Every deck holds exactly one converter.

3 Comparator and level shifter
------------------------------

Codes 2, 19, 30 and 225, 236, 253 one LSB inward at fast
   With a wide tail switch (lvt, 2 by 1 µm) the whole converter read codes 3,
   20, 31, 224, 235 and 252 at fast, 0.9 V, 70 C (adc_dc, schematic); typical
   and slow were exact. A transient of the code 2 conversion showed every
   evaluation moving the P top plate about 10 mV and the N top plate about
   5 mV as the tail switched on, so the last decisions, taken at a common mode
   near 0 V with 3 to 4 mV of input, came out inverted. Cause: near 0 V the
   tail node rose to vdd and the pair's channel charge (about 12 fC a side)
   landed on the top plates. The P side's plates were all held high by the
   weak lvt pull-ups of the drivers (tens of kOhm), which let them follow the
   kick for tens of ns, so the same charge moved the P top plate twice as far.
   Neither 100 pF on the reference nodes nor cross-coupled dummy devices from
   each drain to the opposite gate changed the codes, which ruled out the
   reference path and the pair's gate-drain feedback. Fix: the tail is a long
   narrow current limiter (lvt, 0.42 by 4 µm). The tail node now stays near
   the pair's threshold, the kick fell to about 1 mV, and all 16 codes are
   exact at typical, slow and fast (adc_dc, schematic). A 0.42 by 2 µm tail
   left about 2 mV of kick and also gave exact codes; the longer one was kept
   for margin.

Offset search 28 mV off at slow after the tail change
   With the current-limited tail, comp_offset printed an offset of 28.6 mV at
   slow, 0 C and 0.35 V common mode on the nominal devices. Cause: the bench
   judged each step of its search 0.6 µs after the clock, and near the trip
   point the slower comparator had not resolved by then, so the search ran to
   one end. Fix: the bench evaluates for half a clock period (1.11 µs), as the
   converter does, and then prints 0.02 mV.
