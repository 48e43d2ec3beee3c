.. ============================================================================
.. model.rst  --  real-number model of the Khusar ADC
.. ============================================================================

Real-number model
=================

1 Design
--------

The model (model/sar_adc_model.sv) converts with the product SAR logic,
rtl/sar_logic.sv, instantiated as it is, around real-valued equations of the
analog blocks. It runs in Icarus Verilog (``iverilog -g2012``) and is built
from source by every run that uses it.

Each top plate follows its input while sample is high and holds the value
v_held when sample falls. During the hold it moves by the droop that
hold_droop measured for that sampled level, spread evenly over the eight
clocks of the hold (17.78 µs) and held after them. Every plate that the logic
pulls down lowers its own top plate by its measured bit weight, so each side
is

    t = v_held + droop(v_held) · min(1, time in hold / 17.78 µs) - sum of the weights of the fallen plates

The comparator evaluates at the rising edge of cmp_clk. dec is 1 when
tp - tn plus a Gaussian noise sample lies above the trip point at the common
mode cm = (tp + tn) / 2,

    dec = (tp - tn + noise > trip(cm))

Set-and-down switching halves the common mode at every decision, from
0.35 V at the MSB to 2.7 mV at the LSB, and the input pair moves the trip
point most below 0.1 V. The trip point is therefore taken at each of the
eight decisions' common modes (0.35, 0.175, 0.0875, 0.04375, 0.021875,
0.0109375, 0.00546875 and 0.0027 V) from one comp_offset run. Between
neighbouring points it is interpolated linearly, and beyond the end points
it is held. The rms noise is taken as linear in the common mode through its
values at 0.35 V and at 2.7 mV, the two common modes of comp_noise. dec
changes 100 ns after the edge and is held through the reset, as the level
shifter holds it. The noise is drawn by ``$dist_normal`` from a fixed seed,
7001 plus the sample number.

The model leaves out DAC settling, comparator kickback and memory, the
sampling pedestal and the input bandwidth. Those are covered by the
transistor benches, and model_dc compares the model with the whole converter
on transistors at every corner.

2 Parameters
------------

Every run simulates the blocks at its own corner and sample and takes the
following figures from them.

=================  ===========  ==============================  ===========================
Parameter          Bench        Figure                          Use in the model
=================  ===========  ==============================  ===========================
weight_p6 .. p0    dac_weights  weight_p6_v .. weight_p0_v      P top-plate fall, V
weight_n6 .. n0    dac_weights  weight_n6_v .. weight_n0_v      N top-plate fall, V
trip               comp_offset  offset_cm0_mv .. offset_cm7_mv  trip point at 0.35 V .. 2.7 mV
noise_high         comp_noise   noise_cm_high_mv                rms noise at 0.35 V
noise_low          comp_noise   noise_cm_low_mv                 rms noise at 2.7 mV
droop              hold_droop   droop_255p_mv .. droop_128n_mv  droop against sampled level
=================  ===========  ==============================  ===========================

The droop figures belong to code centres 255, 225, 192 and 128, whose sampled
levels are 0.35 V ± (code - 127.5) · LSB / 2, the P side above and the N side
below the common mode. Between the eight levels the droop is interpolated
linearly, and beyond them it is held.

Each block deck is assembled as sign-off assembles a deck bench: the deck's
title line, the run's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and then the rest
of the deck with the project's own includes inlined. The decks of one run
therefore draw the same mismatch as each block's own bench at the same
sample. This was checked at slow and 70 C for samples 1 and 2, where the bit
weights of the run equal those of ``signoff sim ... dac_weights --samples 2``
to every printed digit, and so do the offsets of comp_offset. The DAC array
is the extracted layout in every deck that holds it.

3 Benches
---------

The model is run by two command benches of model/model_bench.py, given in
the following table with the CPU time of one run.

==========  =====================================================  ================  ===========
Bench       Runs                                                   Figures           CPU a run
==========  =====================================================  ================  ===========
model_sine  dac_weights, comp_offset, comp_noise, hold_droop,      enob,             75 to 77 s
            then the model on a sine and measure/sndr.py, and on   enob_pass,
            a ramp and measure/ramp_linearity.py                   sndr_db,
                                                                   missing_codes,
                                                                   no_missing_pass
model_dc    adc_dc on transistors, the four block decks, then      code_diff_lsb     235 s
            the model on the same 16 inputs
==========  =====================================================  ================  ===========

The sine has 127 cycles in 1024 samples at 50 kS/s, an amplitude of
-0.5 dBFS (0.6608 V differential against the ±0.7 V full scale) and a common
mode of 0.35 V. enob_pass is 1 for an ENOB of 7.3 bits or more. The ramp is
converted from the same block runs. It has 16 conversions a code and runs
from 8 LSB below to 8 LSB above the full scale (4352 conversions), so codes 0
and 255 are reached even with a comparator offset that would clip the sine.
missing_codes counts the codes from 1 to 254 that never appear, and
no_missing_pass is 1 when there are none. The ramp adds about 2.2 s of CPU
time to a run. code_diff_lsb is the worst difference between the model code
and the transistor code over the 16 code centres of adc_dc. Either bench
exits non-zero when a simulation fails, a figure is missing or garbled, the
ramp does not reach both end codes, or the model gives fewer codes than
conversions. Each bench also prints the trip points, noise and droop spread
that it used.

The row model_no_missing_fast judges no_missing_pass over 40 mismatch draws
at fast and needs at least 38 of them without a missing code. Its runs cost
about 51 minutes of CPU time, of which the ramps take 1.5 minutes.

``make model`` runs model_sine at tt and at slow and 70 C and then
model/model_records.py, which writes build/model/records.txt. From the block
figures of those two runs it converts a sine of 1021 cycles in 16384
samples, and a slow ramp of 32 conversions a code from 4 LSB beyond each end
of the range, whose DNL and INL come from measure/ramp_linearity.py. At slow
and 70 C it also converts the sine once for each of 40 draws of the MIM units
at the planned mismatch of 2.8 % over the square root of the area, the draws
of measure/dnl_whatif.py with the same seed, keeping every other block figure
nominal.

4 Results
---------

The model's figures from the clean-clone CI run of 2026-12-25 are given in
the following table, on the mended comparator and with every block
extracted. Nominal runs have no mismatch.

===============================================  ===================  ===================================
Figure                                           Corner               Result
===============================================  ===================  ===================================
enob (enob_tt, at least 7.7 bits; enob_typical)  tt, nominal          7.871 bits, SNDR 49.15 dB
enob                                             slow, 70 C, nominal  7.899 bits, SNDR 49.31 dB
                                                                      (``make model``)
enob_pass (enob_mismatch, share at least 0.525)  slow, 70 C, 40 runs  40 of 40, ENOB 7.798 to 7.904 bits,
                                                                      no missing code
no_missing_pass (model_no_missing_fast,          fast, 40 runs        40 of 40, ENOB 7.784 to 7.878 bits
share at least 0.95)
code_diff_lsb (model_agreement, at most 1 LSB)   tt, slow, fast       0 LSB at each
===============================================  ===================  ===================================

The ideal 8-bit quantiser gives 49.40 dB and 7.914 bits on the same sine.
The 81 model runs of the CI run took 4127 s of ngspice time, about 51 s a
run, most of it hold_droop's deck (CI's bench times).

Before the comparator's offset mend, four draws at fast were tried with
``signoff sim signoff/khusar.toml model_sine --corner fast --samples 4``. In
one of them the trip point rose by 9.0 mV (1.64 LSB) from the MSB to the LSB
decision, 6.4 mV of it between 0.0875 V and 2.7 mV, and codes 31, 63, 95,
127, 191 and 223 were never given. Each of them is the last code below a
threshold of one of the first three decisions, whose trip points lay several
millivolts below those of the later decisions.

The records of ``make model`` of 2026-12-25, on the same design, are given
in the following table.

======================================  ==============  ========================================
Record                                  Corner          Result
======================================  ==============  ========================================
long spectrum, 16384 samples            tt              7.885 bits, SNDR 49.23 dB
long spectrum, 16384 samples            slow, 70 C      7.900 bits, SNDR 49.32 dB
ENOB over 40 draws at 2.8 %/sqrt(µm²)   slow, 70 C      7.815 to 7.908 bits, median 7.883,
                                                        40 of 40 at 7.3 bits or more
ramp DNL                                tt              -0.125 to 0.188 LSB, no missing code
ramp INL                                tt              -0.192 to 0.203 LSB
ramp DNL                                slow, 70 C      -0.094 to 0.156 LSB, no missing code
ramp INL                                slow, 70 C      -0.191 to 0.160 LSB
======================================  ==============  ========================================

5 Planted fault
---------------

tests/faults/dac_unit_on_wrong_plate.patch wires one unit of the 8-unit plate
b3 to b2, in the schematic and in the drawing, so that b3 holds 7 units and
b2 holds 5. LVS still matches. On a patched copy the model gave 5.71 bits at
slow and 70 C without mismatch and 5.69 bits at samples 1 and 2, so
enob_mismatch read a share of 0 where it needs at least 0.525. The fault is
aimed at enob_typical, the model's ENOB at typical held to 7.3 bits, which
costs one model run, where enob_mismatch would rerun all 40 draws.
