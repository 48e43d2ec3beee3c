.. ============================================================================
.. design_notes.rst  --  design failures met during the first cut
.. ============================================================================

Design notes
============

Each failure met while building the converter is kept here with its cause and
its fix. All runs are schematic simulations unless a note says otherwise; a
note on the drawn array says when its run used the extracted netlist.

1 Capacitor array and drivers
-----------------------------

End-transition error of +0.22 LSB at the first weight run
   The top-up MIM on t was sized with a placeholder comparator that presented
   about 3 fF in place of the real input capacitance of about 8 fF. With the
   real comparator as the load the end-transition error is +0.013 LSB at
   typical (dac_weights, schematic). The top-up must be resized whenever the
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

x brought out across the vss line of the array
   In the first drawing x left the array over the bottom-plate line of vss,
   which added about 15 fF from x to ground and moved the LSB weights of
   the extracted array. Fix: x leaves at the top edge over a line of its
   own, away from t and from the vss lines.

Top-up sized on the schematic estimate
   With the wiring of t taken from the extracted array in place of the
   schematic's estimated loads, the top-up of 1.25 by 1.25 µm left the
   end-transition error off centre between the corners. It was recentred on
   the extracted parasitic of t at 1.15 by 1.15 µm: end-transition error
   +0.011 (tt), +0.055 (slow) and -0.042 LSB (fast) (dac_weights, extracted
   array).

Top plate below ground when the MSB plate falls
   When the 64-unit plate falls, the plates still held high follow t on the
   weak restore devices of their drivers, and t undershoots for 10 to
   100 ns: -522 mV at slow with the schematic array, -374 mV with the
   extracted one (adc_dc t_min_mv, ``make corners``). This is not mended: the
   hold droop bench takes t through the undershoot, and the t switch passes
   0.007 fC while t is below ground (0.0005 LSB, hold_droop at fast,
   extracted array).

End-transition error past its budget once the comparator was drawn
   With the route estimates between blocks and the drawn comparator (pair
   5 µm wide, its input wiring extracted) the end-transition error from the
   bit weights reached -0.29 LSB at typical and -0.37 LSB at fast, against
   the 0.30 LSB line of the error budget (dac_weights on the extracted core).
   Cause: t held about 7 fF more than Cu/16 at fast, and the 3.5 fF MIM
   top-up, already near the smallest capm, was part of it. Fix: no top-up.
   The end-transition error is now -0.10 LSB at typical, +0.004 LSB at slow
   and -0.21 LSB at fast (dac_weights, extracted core).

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

Cosimulated logic keeps its state across a second run
   A deck that runs tran twice (adc_kick: once with the comparator held in
   reset, once with ideal decisions) found the logic where the first run
   had left it, because the d_cosim instance is not rebuilt between runs.
   The deck calls ngspice's reset between the runs.

Comparator clock gate left untimed
   Synthesis maps cmp_enable & ~clk onto a nor2b_1 with the clock on A and
   the enable on B_N, and OpenSTA infers no clock gating check for that cell,
   so the race between the enable and the closing clock edge was reported
   nowhere. A set_data_check between the two pins was tried and timed the
   enable against an edge one period off (-1112 ns). The timing script of
   the flow now finds the gate and takes the margins from the arrivals at
   its pins. At fast the enable changes 0.294 ns after the clock closes the
   gate, which is the worst hold figure of the routed logic.

Thin removal slack with a hold margin of 0.1 ns
   With HOLD_SLACK_MARGIN of 0.1 ns the routed logic kept only 0.124 ns of
   removal slack from rst_n at fast, because the flow repairs with its own
   typical extraction and the timing script uses the kit's smallest RC. The
   margin is 0.25 ns, which leaves the gate margin as the worst hold figure.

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

MSB of codes 127 and 128 decided by the solver at fast and 0.75 V
   adc_dc at fast with vdd at 0.75 V converted code centre 127 as 128 and 128
   as 127, though the sampled difference was exact and the comparator alone
   decided both inputs correctly from reset. Converted singly each input came
   out exact. Cause: at ngspice's default relative tolerance the error in the
   charge on the floating top plates, carried over 16 conversions, reached
   the 2.7 mV that decides the MSB. Fix: the whole-converter benches run at
   reltol 1e-4. At fast, 0.75 V, their 16 codes equal those of a 1e-5 run
   (82 s against 142 s a run), and adc_mid holds codes 127 and 128 exact
   after full-scale inputs of the opposite sign.

Decision time at slow
   Judged at dec, the decision at slow and 0.35 V common mode for 0.1 LSB
   took 933 ns of the 1111 ns evaluation. Three causes: a 0.42 by 4 µm tail
   dropped 15 mV in triode, a fifth of the pair's weak-inversion current;
   regular reset devices took up to 370 ns to clear da with mismatch, while
   the precharge pulled the latch against drivers still on, and once flipped
   the held decision; and the 3 by 1 µm cross-coupled NMOS loaded xa and xb.
   Fix: tail 0.42 by 2 µm (about 1.7 µA at fast near 0 V, which keeps the
   kickback fix), lvt reset devices, drivers 3.5 by 0.5 µm and cross-coupled
   NMOS 1.5 by 0.5 µm. The decision now takes 651 ns at slow, 70 ns at
   typical and 21 ns at fast (comp_offset), and the offset sigma over 40
   runs stays under 8 mV (7.78 mV at slow).

Level shifter at its metastable point in the offset search
   With both comparator outputs low at the operating point, the level
   shifter could start at its metastable point and give dec a false edge.
   comp_offset sets the shifter's state with an initial condition, as after
   a decision for inn.

Runs that stopped at their first point
   After a transient that ended without meeting its stop condition, ngspice
   was seen to stop the next one at its first point. comp_offset repeats a
   run that holds fewer than three points.

Decision read a few µV below ground
   comp_memory first counted a decision as read only when dec was at or
   above 0 V, and a low dec settles a few µV below ground, so a valid low
   decision counted as missing. A decision now counts as read when dec is
   above -0.5 V, the -1 that marks a failed measurement being far below.

Comparator memory at slow
   comp_memory found a trip point 2.2 mV off after a 40 LSB decision of the
   opposite sign at slow and 0.35 V common mode, 0.80 LSB of memory, against
   0.001 LSB at typical and fast. Cause: the sources sa and sb of the
   cross-coupled NMOS float in reset and charge back only by subthreshold
   current through those devices, so after a large decision one was still
   over 100 mV above the other at the next clock and the latch started with
   the old decision. Fix: a minimum lvt device shorts sa and sb while clkb is
   high. Memory is now 0.0013 LSB at slow, 0.0004 LSB at typical and at fast
   with 0.75 V; the decision time at slow is unchanged at 651 ns. Precharging
   sa and sb to vdd also removed the memory, but made the drivers start from
   vdd and cost 50 ns at slow. The missing short is kept as a planted fault
   that decision_memory catches.

Offset shift at fast under mismatch
   Searched at the common modes of all eight decisions, the trip point of
   the comparator above moved by more than 0.5 LSB from its value at 0.35 V
   in 20 of 40 runs at fast and in 27 of 40 at fast with 0.75 V (comp_offset,
   schematic, shift sigma 4.9 and 5.9 mV). With nominal devices it moved by
   0.01 mV. Cause: near 0 V common mode the tail node sits only about 0.45 V
   up, the drivers (lvt, 3.5 by 0.5 µm) began to conduct at da of about
   0.42 V, and by then the pair was in triode. The gain ahead of the drivers
   fell from about 5 at 0.35 V to about 1.4, so their threshold mismatch
   reached the input almost undivided. With drivers of 100 times the area
   the shift sigma was 0.3 mV, which showed the drivers to be the whole
   cause. Three attempts were made, each on 16 draws of a two-common-mode
   copy of comp_offset at fast and at fast with 0.75 V (schematic):

   1. Drivers of higher W/L at about the same area, so that they conduct at
      a lower da while the pair is still saturated: at 10.5 by 0.15 µm the
      shift sigma fell to 1.3 and 1.9 mV (15 and 13 of 16), but the
      decision at slow took 893 ns against 740 ns, and at 14 by 0.25 µm the
      slow decision was not reached within the evaluation.
   2. The same drivers with time won back at slow: a 0.84 by 1 µm tail
      (50 ns), lvt cross-coupled NMOS at 0.25 µm and latch PMOS at 0.35 µm
      (30 ns), minimum output pull-ups (23 ns) and folded drains (33 ns).
      The decision at slow took 657 ns, and over 40 runs of comp_offset 39
      of 40 passed at fast but only 34 of 40 at fast with 0.75 V.
   3. Cross-coupled lvt NMOS on da and db, to add gain ahead of the
      drivers, and neutralising capacitors from each drain to the other
      side's latch source. The cross-coupled pair raised the gain at 0 V
      from 2.1 to 3.0 but added its own mismatch (16 draws at fast with
      0.75 V: 13 of 16) and 50 to 170 ns at slow. The capacitors (2 and
      4 fF) changed the shift by under 7 % and cost 130 to 240 ns at slow.

   Fix: a footer at clk under the drivers, open in reset. With it the
   decision at slow took 60 ns less and the gain ahead of the drivers at
   0.35 V rose from 5.2 to 7.3 (drivers of 10.5 by 0.15 µm, fast, 0.75 V).
   The cross-coupled NMOS behind them matter little: a 10 mV offset of one
   moved the shift by 0.7 mV at fast and 0.75 V. The pair went from 4 to 5 µm wide for 36 ns more, and the
   drivers grew into that time (14 by 0.15 µm, W/L 93). Over 40 runs of
   comp_offset (schematic) the shift is within 0.5 LSB in 39 of 40 at fast
   (sigma 1.07 mV) and in 35 of 40 at fast with 0.75 V (sigma 1.53 mV, worst
   4.32 mV), with the decision at slow in 701 ns. The row at fast with
   0.75 V stays open at 35 of 40 against 38. The wider pair adds about
   2 fF to each top plate, and the end-transition error at fast is
   -0.27 LSB against the 0.30 LSB line of the error budget (dac_weights).
   Drivers of 17.5 µm beside the 4 µm pair cut the drivers' share of the
   shift by a further sixth but took the decision at slow to 841 ns.

Offset shift at fast after the common-centroid redraw
   The fourth attempt at the row at fast with vdd at 0.75 V was the
   comparator of this revision: the pair and drivers in common centroid,
   the clock couplings of the latch balanced and its systematic offset down
   to 0.07 mV. Over 40 runs of comp_offset (CI, extracted comparator) the
   shift stays within 0.5 LSB in 26 of 40 at fast with 0.75 V (sigma
   2.90 mV, worst 6.59 mV) and in 34 of 40 at fast (sigma 1.94 mV), against
   30 and 39 of 40 on the interleaved comparator, and the offset sigma at
   0.35 V is 7.17 mV against 6.25 mV at tt. The nominal shift stays near
   0 mV and the mean of each set is under 0.7 mV, so the spread is random.
   Magic names every device of the new drawing anew, so the 40 draws fall on
   different devices than before, and the two sets cannot be compared draw
   by draw. Whether the drawing or the draws widened the spread is not
   known. Both rows stand open in signoff/pending.

Output pull-ups leaking at fast
   After the offset mend the converter drew 428 nW at fast, against 175 nW
   before (adc_dc), and the comparator alone drew 282 nA from vdd in reset
   against 4.3 nA. Cause: the lvt output pull-ups, shortened to 0.42 by
   0.35 µm for speed, sit off with vdd across them while the outputs are low
   in reset, and each leaked about 140 nA at fast and 70 C. The footer under
   the drivers did not change the current, which cleared the drivers. Fix:
   pull-ups of 0.42 by 0.7 µm, which leak 6.7 nA in all, for about 20 ns of
   the decision at slow.

Full-scale code at fast with passives high
   At the crossing of ff devices, 0.9 V and 70 C with resistors and MIM high,
   adc_mid converted its full-scale history input (the centre of code 255)
   as code 254 (``make crossings``), after the offset mend and the removal
   of the top-up, and adc_dc converted code centres 225, 236 and 253 one
   code low. The end-transition error from the bit weights there is only
   +0.081 LSB.
   The cause is the kick of the next note, which the comparator benches
   could not show. With the wider restore device of the drivers adc_dc and
   adc_mid are exact there (``signoff sim crossings/crossings.toml adc_dc
   --corner ff_passives_high``, extracted blocks).

Kick on the floating top plates at the last decision
   The wider tail (0.84 by 1 µm, taken for decision time) brought back the
   kick of the first note of this section. In the converter the top plates
   float, and at the top of the range the N side's seven bottom plates are
   held up only by the drivers' restore devices (lvt, 0.55 by 0.35 µm, about
   39 kOhm at tt). When the tail turns on, the pair's channel charge kicks
   both top plates, the up plates follow, and tn moves further than tp,
   whose fallen plates the nfets hold. comp_kick (the extracted comparator
   on the extracted arrays and drivers, plates floating after the sample)
   showed the top-plate difference moving by up to 0.72 LSB at fast, 0.43
   LSB at tt and 0.15 LSB at slow at last decisions taken with 0.25 LSB.
   Restore devices of 2.2, 4.4 and 8.8 µm (schematic drivers, fast) gave
   0.30, 0.09 and 0.12 LSB, the last with the opposite sign, since the up
   plates were then held harder than the fallen ones. The review's copies
   had also shown 0.05 LSB with 10 pF on every bottom plate and 0.21 LSB
   with a 0.42 by 4 µm tail, which costs decision time at slow. Fix:
   restore devices of 6 µm, about 3.6 kOhm at tt against a fallen plate's
   2.3 kOhm. Each driver gains about 17 fF of gate, the drive from vdig
   rises by 8 nW at tt (adc_dc), and the driver cell grows from 3.8 to
   14.5 µm². The kick is now at most 0.068 LSB at fast (4.4 µm on the
   redrawn comparator gave 0.0996 LSB), 0.032 LSB at tt and 0.017 LSB at
   slow, with every decision right (comp_kick, CI, extracted core). The tail was left as it
   is, because a stronger one had raised the offset shift at fast and a
   weaker one costs decision time at slow.

Latch imbalance of the drawn comparator in place
   Before the redraw, comp_kick at tt turned one mid-scale last decision of
   0.25 LSB although the top plates moved by only 0.04 LSB, and which of
   the two turned changed with the solver's tolerance. A transient showed
   xa 3 mV below xb from the clock edge on, before any signal, and da 1.5 mV
   above db. Cause: in the extracted cell clk reaches xb through 18 aF more
   wiring than xa, and clkb reaches db through 25 aF more than da, so the
   clock edges set the latch off balance. At fast the latch fires after only
   about 6 ns, while the pair's gain is still near 1, so the imbalance
   reaches the input as over 1 mV. The schematic comparator in the same
   bench starts balanced and decides right. The bench now runs at reltol
   1e-5, as comp_trip does, because a decision of 1.4 mV made at
   fast depends on the timestep at 1e-4. The clock couplings were then
   balanced in the drawing ("Clock couplings heavier on one half of the
   latch").

Decision time in place
   comp_kick also takes the first decision of a conversion with 0.1 LSB at
   0.35 V, as comp_offset takes decision_time. At slow dec turned 775 and
   780 ns after the clock for the two signs, against 701 ns in comp_offset,
   and after the common-centroid redraw 802 ns against 721 ns (CI), so the
   decision_time_in_place row misses its 740 ns. The floating plates
   are not the cause: their common mode moves by 0.12 mV in that
   evaluation, and with the sampling switch still closed the latch fired
   within 3 ns of the floating case. The cause is the history. comp_offset
   times a decision that follows one of the opposite sign 1.11 µs earlier,
   and when clk falls the footer's overlap leaves the drivers' common source
   at -0.17 V and the tail node at 0.58 V, so the drivers conduct at a lower
   da. The first decision of a conversion follows 3.3 µs of reset, by which
   time the source has leaked back to 0 V. On the extracted comparator
   alone at slow, driven as in comp_offset, a fresh decision took 761 ns and
   one after an opposite decision 694 ns (a copy of comp_offset's timing,
   not kept). Not mended. The row stands in signoff/pending.

Comparator power at ff three times that at typical
   While converting, the comparator drew 119.5 nW from vdd at fast and at
   ff_passives_high (ff devices, 0.9 V, 70 C, resistors and MIM high),
   against 35.8 nW at typical, and only 6.0 nW of it with the converter idle
   (adc_dc_power and adc_idle, ``make power``, extracted blocks). A copy of
   adc_dc that wrote the vdd current at typical and at ff_passives_high was
   integrated over each of the 120 comparator clocks after the first
   conversion, split at the clock edges and where the first output crossed
   half of vdd. The table gives the charge from vdd in fC a clock.

   ==========================  =======  ================
   Phase                       tt       ff_passives_high
   ==========================  =======  ================
   evaluation to decision      31       39
   rest of the evaluation      26       210
   reset                       54       83
   sum                         112      332
   ==========================  =======  ================

   The decision came 14 ns after the clock on average at typical and 6 ns at
   ff_passives_high, and within 44 ns at every clock, so no decision was long
   metastable. From 100 ns after the decision to the end of the evaluation a
   steady 154 nA flowed at ff_passives_high against 6 nA at typical, 155 fC a
   clock or 56 nW. Cause: in a transient of the schematic comparator alone,
   148 nA of the 150 nA drawn late in the evaluation at ff flowed in the
   latch PMOS of the low side (lvt, 1 by 0.35 µm), which is off with vdd
   across it. Its current passes through the cross-coupled NMOS that is on,
   the drivers and the footer to ground. In reset both latch nodes sit at
   vdd and the path carries nothing. The same device passes 1.7 nA at typical
   and 7 pA at slow. The rest of the charge rose from 106 to 177 fC a clock,
   more than the ratio of the supplies gives, and was not split further. Not
   mended, as the power row holds at typical only. With latch PMOS of 1 by
   0.7 µm the same transient drew 8.4 nA at ff, but their cost in decision
   time at slow has not been run.

Power row raised by the wider restore devices
   The 4.4 µm restore devices raised the power row at typical from 145.6 to
   146.3 nW (adc_dc, extracted blocks). The reference drew 0.8 nW more, the
   charge of the larger drain junction and of the gate overlap, which
   couples the 1.8 V gate step into each plate that is restored. The level
   shifter paid it back. Its output buffer follows q, which rises slowly
   through the 4 µm load, and while q crosses the middle of its swing the
   buffer conducts across vdig. With the buffer's pull-up at the minimum
   0.42 µm in place of 0.84 µm the level shifter drew 21.8 nW in place of
   23.4 nW, and the row read 144.7 nW. The shifter's delay is 16.1 ns at
   slow (16.4 ns before) and the decision at slow 700.9 ns (comp_offset).
   With the final 6 µm restore devices and the redrawn comparator the row
   reads 145.4 nW (reference 87.4 nW).
   Latch PMOS of 1 by 0.7 µm, the mend of the previous note, saved only
   0.24 nW at typical and cost 11.5 ns at slow, so they were not taken.

Wire load of dec against the drawn blocks
   The benches load dec with 18 fF (3 fF in sar_core and 15 fF in sar_adc),
   which the level shifter switches at vdig. The drawn blocks point to a
   shorter route than the 100 µm behind the 15 fF. The arrays (124.6 by
   104.65 µm) face each other across the channel that holds the switches
   and the comparator, and t leaves each array 62.3 µm from the edge that
   holds its plate pins and drivers. The logic (80 by 80 µm, core 60 by 60
   µm) is taken to stand on that side with dec on its facing edge. With the
   level shifter (13.05 µm long, output at its outer end) placed beside the
   comparator on the logic's side, dec runs about 43 µm along the channel
   to the core's edge, 5 to 10 µm across to the logic, 0 to 40 µm along the
   logic's edge to the pin and at least 10 µm in to the port buffer that
   the flow inserts, 58 to 103 µm in all. By the kit's Magic extraction
   rules minimum met2 over field holds 0.078 fF/µm (17.5 aF/µm² of area and
   37.76 aF/µm on each edge) and minimum met3 0.086 fF/µm. The sky130hd RC
   correlation of the logic flow, which counts neighbouring wires, gives
   0.136 fF/µm for met2 and 0.215 fF/µm for met3. With 2 fF of buffer
   input, dec holds 6.5 to 16 fF on met2, about 9 fF at the middle length
   of 70 µm, and up to 24 fF on met3 among neighbours over the longest
   route. 18 fF is therefore pessimistic, by about a factor of two, for a
   met2 route. Placing dec's pin at the point of the logic's edge nearest
   the channel would remove most of the spread. A copy of adc_dc with 9 fF
   on dec drew 21.1 nW in the level shifter at typical against 23.4 nW, and
   53.2 nW against 55.2 nW at ff_passives_high, so the wire load of dec
   takes about a fifth of the level shifter's power at typical and under a
   tenth at ff_passives_high. The estimates in sar_adc are left as they are
   until the top level is drawn.

Input pair and drivers interleaved rather than common-centroid
   The pair and the drivers were drawn A B A B. Each island held an A gate,
   the shared source and a B gate, so the inp gates centred 1.33 µm from the
   inn gates and the driver gates 0.48 µm apart, and in every island the
   current of A ran one way and that of B the other. The kit's mismatch model
   has no gradient term, so no simulation showed the fault. inp and inn also
   left on tracks at different heights. Fix: the islands alternate A B and
   B A, so the pair reads A B B A and the drivers A B B A A B B A, with both
   centroids on the centre line and half the fingers of each device carrying
   current each way. Under the pair, da and db run on a near and a far track
   that swap nets at the centre line, and inp and inn do the same over it, so
   each net is the other's mirror image there, with two vias each. The cell
   is now 12.25 by 21.76 µm (266.5 µm², from 282.1 µm²).

Drains at the row ends of the common-centroid rows
   Both ends of an A B B A row are A drains, and in the first redraw only
   they faced the dummies. da held 0.25 fF more than db and sa 0.34 fF more
   than sb, and the trip point moved by about 1 mV (comp_trip, extracted
   layout). In schematic runs 1 fF more on da alone moved it by about 4 mV,
   and 1 fF on sa by 1 to 2 mV. Fix: a tap between neighbouring islands gives
   every drain a supply neighbour at the distance of the dummy. The taps
   widened the driver row by 1.7 µm.

Decision time at slow after the redraw
   The first redraw mirrored the pair region about the middle of the row.
   Its da and db met2 lines crossed both input tracks, and da and db each
   held about 1.6 fF more wiring than before. The decision at slow took
   759 to 779 ns against the 740 ns line (comp_offset, extracted layout).
   Each fF on da and db costs about 32 ns there, while 1 fF on sa, sb, tail,
   foot or clkb to ground costs under 1.5 ns (schematic runs with added
   capacitors). Moving the clkb risers beside the clk lines added 1.2 fF
   between clk and clkb, which the clock inverter sees multiplied, and about
   10 ns. Fix: the crossed tracks under and over the row, da and db crossing
   the driver row over bare field between an inner island and its tap, combs
   no wider than a finger, and the clkb risers back at 4.35 µm. The decision
   at slow takes 720.3 ns on nominal devices, against 701.2 ns before.

   The extracted wiring capacitances of inp and inn before and after the
   redraw (``signoff extract signoff/comparator.toml``, extracted layout) are
   listed below in fF. Couplings to clk, clkb, xa and xb are under 0.005 fF.

   ============  ========  ========  ========  ========
   Net           inp       inn       inp       inn
                 before    before    after     after
   ============  ========  ========  ========  ========
   vdd           0.713     0.828     0.842     0.812
   vss           0.072     0.140     0.167     0.186
   tail          0.187     0.182     0.184     0.202
   own drain     0.256     0.212     0.279     0.278
   other drain   0.047     0.039     0.066     0.050
   inn to inp    0.412               0.730
   total         1.691     1.818     2.270     2.265
   ============  ========  ========  ========  ========

   The systematic offset of the redrawn cell is 0.30 mV at tt, 0.19 mV at
   slow and 0.30 mV at fast, against 0.34, 0.24 and 0.36 mV before
   (systematic_offset, at most 0.547 mV, ``signoff run
   signoff/comparator.toml``, extracted layout). The total wiring of da and
   of db agrees to 0.009 fF, and that of sa and sb to 0.045 fF.

Clock couplings heavier on one half of the latch
   After the common-centroid redraw the clock nets coupled more into one
   half of the latch than into the other, so each clock edge set the latch
   off balance before any signal arrived. The clock inverter on the B half
   was not the cause, since a trial extraction without its diffusions moved
   every pair by under 1 aF. The clkb line over the drivers, which also
   carries the reset and equaliser gates, loaded the db comb more than its
   image under the row loaded the da comb, the image ran on met1 beside the
   sb track, and the footer's clk line lies under the da comb only. Fix: open
   met1 stubs of clkb under da, of clk under db and of clk over the B half's
   xa line, and the clkb line over the latch taken 0.3 µm past the A half's
   reset and stopped short of the equaliser on the B side. The cell keeps
   its size (266.5 µm²).

   The couplings before and after the fix are listed below in aF
   (``signoff extract signoff/comparator.toml``, extracted layout). Column A
   is xa, da, sa or outn, and column B its partner.

   ===============  ========  ========  ========  ========
   Coupling         A         B         A         B
                    before    before    after     after
   ===============  ========  ========  ========  ========
   clk to xa, xb    272.0     289.9     303.7     303.9
   clkb to xa, xb   73.0      77.1      73.1      73.2
   clkb to da, db   528.5     547.2     545.1     546.2
   clkb to sa, sb   457.9     478.9     480.2     479.4
   clk to da, db    66.4      58.9      67.3      67.8
   clk to sa, sb    14.7      14.4      14.7      14.5
   clk to outputs   37.6      35.1      37.8      35.5
   clkb to outputs  204.8     205.4     204.9     205.4
   ===============  ========  ========  ========  ========

   The last of them came from the node crossing, where xb crosses on met1
   over the li1 of xa, and is taken back by a clk stub over the B half's xa
   line. The systematic offset is now 0.049 mV at tt, 0.029 mV at slow and
   0.068 mV at fast, against 0.30, 0.19 and 0.30 mV before
   (systematic_offset, ``signoff run signoff/comparator.toml``, extracted
   layout). The stub cost the slower polarity at slow about 2.4 ns (721.4
   against 719.0 ns on a trial copy), because the imbalance had favoured it.
   The same stub on both halves, which adds the load and keeps the
   imbalance, took 718.5 ns, so the cost is the balance itself.

4 Real-number model
-------------------

Sum of fallen weights kept between calls
   In Icarus a local variable initialised in its declaration inside a
   function has static lifetime, so a running sum grew from one call to the
   next (seen in a trial module before the model was written). Every
   function of the model is declared automatic.

Parameter names in Icarus
   A table of names held as an unpacked string array, and a case statement
   on a string, failed at run time in Icarus 13 with an operand width
   mismatch. The testbench numbers each name with a chain of comparisons.

Comparator faults too weak for the ENOB row
   For the planted fault, one latch driver of the comparator at 1 µm wide in
   place of 3.5 µm gave trip points of -29.1 mV at 0.35 V and -13.7 mV near
   0 V common mode (comp_offset, slow, 70 C), a shift of 2.8 LSB. With ideal
   weights the model still read 7.49 bits, because every step of the
   conversion takes its decision at the same common mode whatever the code,
   so the shift only moves a few transitions. A regular pfet as the restore
   device of dac_driver took t below ground in dac_weights, which then
   failed, and a crash is no catch. A fall device 1.5 µm long left the
   weights unchanged 0.7 µs after each step. The planted fault therefore
   moves two bit weights by one LSB each (one unit of b3 wired to b2).

Model image not found from a relative run folder
   model_records.py given a relative output folder passed relative paths to
   iverilog, which runs in that folder. The model bench makes the folder
   absolute first.
