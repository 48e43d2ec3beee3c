.. ============================================================================
.. datasheet.rst  --  Khusar 8-bit SAR ADC datasheet
.. ============================================================================

Khusar 8-bit 50 kS/s SAR ADC
============================

1 Description
-------------

Khusar is an 8-bit, 50 kS/s, fully differential successive-approximation ADC
hard macro for battery-powered SKY130 microcontrollers. Its analog core runs
from 0.75 to 0.9 V and its logic from 1.6 to 1.95 V over 0 to 70 C. Full scale
is ±0.7 V differential from a 0.7 V reference, so the LSB is 5.469 mV, and the
input common mode is 0.35 V.

Each input is sampled on the top plate of its own split capacitive DAC (a
3-bit MSB sub-array and a 4-bit LSB sub-array joined by a unit bridge). The
MSB is decided before any switching, and each later decision pulls exactly
one bottom plate of the higher side from vrefp to vrefn (set-and-down
switching), so every plate falls at most once a conversion. A PMOS-input
dynamic amplifier with a latch compares the two top plates, a level-up shifter
hands the decision to the 1.8 V SAR logic, and the logic drives the plates
through inverters between vrefp and vrefn. The comparator offset is not
trimmed.

The block diagram below shows one conversion path. The N side repeats the P
side.

::

   vinp --[sample_switch]-- tp --+------------[comparator]-- outp/outn --[level_shifter]-- dec --+
                           xp --+ dac_array P                    ^ cmp_clk                      |
                                +- 7 bottom plates <--[7 dac_driver]<------------ dac_p[6:0] ---+
   vinn --[sample_switch]-- tn --+-- (same, N side) <--[7 dac_driver]<------------ dac_n[6:0] ---+
                           xn --+                                                 [sar_logic, 1.8 V]
                                        sample -----------------------------------------------+

2 Pins
------

The macro has the following pins.

============  =========  ===============  ==============================================
Pin           Direction  Domain           Function
============  =========  ===============  ==============================================
vinp, vinn    in         analog           input, 0 to 0.7 V each, common mode held
                                          at 0.35 V
vrefp         in         0.70 V           DAC reference
vrefn         in         ground           DAC low reference
vdd           supply     0.75 to 0.90 V   comparator
vdig          supply     1.60 to 1.95 V   logic, switch gates, level shifter
vss           ground                      substrate
clk           in         vdig             450 kHz, nine cycles a conversion
rst_n         in         vdig             asynchronous reset, active low
start         in         vdig             sampled at the rising edge; held high, converts
                                          back to back
data[7:0]     out        vdig             offset binary, floor(VIN / LSB + 128), clipped
                                          to 0 and 255, held until the next eoc
eoc           out        vdig             high for one cycle when data is new
============  =========  ===============  ==============================================

VIN is vinp - vinn.

3 Operating conditions
----------------------

The figures of this datasheet hold for the kit's tt, ss and ff devices over
the conditions in the table below. The corners named in the tables are tt
(tt devices, vdd 0.8 V, vdig 1.8 V, 27 C), slow (ss devices, resistors and
MIM high, vdd 0.75 V, vdig 1.6 V, 0 C) and fast (ff devices, resistors and
MIM low, vdd 0.9 V, vdig 1.95 V, 70 C). At the kit's skewed sf corner (fast
nfet, slow pfet) with vdd at 0.75 V and 0 C the converter fails near
mid-scale, because the comparator does not decide the MSB within its half
cycle and the logic captures the last decision of the previous conversion
as the MSB.

===================================  ======  ======  ======  =====
Condition                            Min     Typ     Max     Unit
===================================  ======  ======  ======  =====
analog supply vdd                    0.75    0.80    0.90    V
logic supply vdig                    1.60    1.80    1.95    V
reference vrefp                              0.70            V
temperature                          0       27      70      C
input common mode                    0.35    0.35    0.35    V
differential input (full scale)      -0.7            0.7     V
clock                                        450             kHz
source impedance of each input               1               kOhm
===================================  ======  ======  ======  =====

The input common mode must be held at 0.35 V. At slow a higher common mode
slows the comparator's MSB decision steeply, and once it is a few tens of
millivolts high the converter fails near mid-scale.

4 Electrical characteristics
----------------------------

Each figure is given at its limit beside the minimum, typical and maximum
over the three corners, with the run that made it. Every analog block is
simulated from its extracted layout; only the kit's logic cells stay
schematics. "CI" is the clean-clone CI run of 2026-12-25, in which
``signoff run`` simulates each bench at tt, slow and fast; "sim" is
``signoff sim`` of the same bench at the other corners on the same design.

===============================================  ===========  ========  ========  ========  ===================
Characteristic                                   Limit        Min       Typ       Max       Run
===============================================  ===========  ========  ========  ========  ===================
worst error of 16 DC code centres (LSB)          1            0         0         0         adc_dc, CI
conversion, start to eoc (clocks)                9            9         9         9         adc_dc, CI
worse end-transition error, bit weights (LSB)                 -0.234    -0.121    -0.024    dac_weights, sim
worst DNL from nominal bit weights (LSB)                      0.097     0.110     0.128     dac_weights, sim
worst DNL over 40 mismatch draws at tt (LSB)     0.5          0.106               0.124     dac_weights, CI
MSB step settled to 0.25 LSB (ns)                1100 (slow)  11.9      14.3      17.6      dac_step, CI and sim
comparator decision at dec, 0.1 LSB (ns)         740          15.2      53.1      721.4     comp_offset, CI
first decision of a conversion, in place (ns)    740          17.2      59.4      801.9     comp_kick, CI
top-plate move before the latch fires (LSB)      0.1          0.017     0.032     0.068     comp_kick, CI
comparator noise at 70 C (LSB rms)               0.25         0.044     0.049     0.056     comp_noise, CI
comparator memory (LSB)                          0.1          0.0004    0.0013    0.0397    comp_memory, CI
comparator systematic offset (mV)                0.547        0.029     0.049     0.068     comp_trip, CI
top-plate droop over a conversion (LSB)          0.1 (fast)   0.0003    0.0005    0.0020    hold_droop, CI and sim
===============================================  ===========  ========  ========  ========  ===================

The end-transition error is the error of the transition into code 255 or
into code 1, whichever lies further from its ideal place 127 LSB above or
below mid-scale. It is not the gain error. On nominal devices the P and N
weights are nearly equal (dac_weights, ``signoff sim`` at tt, slow and
fast), so both end transitions move inward by about the same amount, and the
full-scale span between them differs from its ideal 254 LSB by about twice
the figure in the table.

The comparator noise is an estimate from .noise, because ngspice has no
periodic noise analysis. Its method is in the design review.

The comparator offset is untrimmed. Over 40 mismatch runs its sigma at
0.35 V common mode is 7.17 mV at tt, 7.35 mV at slow and 6.92 mV at fast
(comp_offset, CI; the specification's stretch limit is 8 mV). Magic extracts
each finger of the pair, drivers and latch as its own device, so every
finger draws its own mismatch. The trip point also moves as the common mode
falls from 0.35 V towards 0 V over the eight decisions of a conversion. The
table gives, over the same 40 runs, how many keep that move within half an
LSB (2.73 mV) at every decision's common mode.

==========================  ===========  ================  ===========  =============
Corner                      Limit        Runs within       Sigma (mV)   Worst (mV)
==========================  ===========  ================  ===========  =============
tt                                       40 of 40          1.25         -2.53
slow (offset_shift)         38 of 40     40 of 40          0.60         -1.41
fast (offset_shift_fast)    38 of 40     34 of 40 (open)   1.94         4.28
fast, vdd 0.75 V            38 of 40     26 of 40 (open)   2.90         6.59
==========================  ===========  ================  ===========  =============

A draw whose move passes half an LSB shifts the edges that the last
decisions set against those that the MSB sets, so codes around them open or
close. The rows at fast and at fast with vdd at 0.75 V are open
(section 12). These draws are of the common-centroid comparator, whose
extraction names every device anew, so they are not the draws of the
interleaved comparator, which gave 39 and 30 of 40.

5 Timing
--------

A conversion takes nine cycles of the 450 kHz clock (2.222 µs each, exactly
50 kS/s). Edges are rising clock edges counted from the one at which start is
seen.

===========  =====================================================================
Edge         Event
===========  =====================================================================
0            sample high, both top plates track their input, bottom plates restored
1            sample low (hold), comparator evaluates the MSB in the low half cycle
k + 1        decision k captured, one plate of the higher side falls (k = 1 to 7)
9            last bit captured, data updated, eoc high for one cycle
===========  =====================================================================

The DAC has half a cycle (1.11 µs) to settle and the comparator half a cycle
to decide. At slow the MSB step settles in 17.6 ns, and a decision of
0.1 LSB that follows one of the opposite sign reaches the logic in 721 ns on
nominal devices (comp_offset, CI). The first decision of a conversion follows
3.3 µs of reset and takes 802 ns in place (comp_kick, CI), past the 740 ns
that the decision_time rows keep for the flop's setup and margin but within
the 1111 ns evaluation. Under mismatch the slowest of 40 draws at slow takes
812 ns (comp_offset, CI). The routed SAR logic has 9.65 ns of setup slack at
its slow library corner and 0.29 ns of hold slack at its fast one, with a
5 % derate and no routing violation (``make logic-flow``).

6 Power
-------

Power is the average of a 16-conversion transient at 50 kS/s, taken supply by
supply (adc_dc, CI). The specification's limit of 250 nW at typical covers
the analog supply, the reference and the level shifter. The drive of the
sampling switches, the comparator clock and the plate drivers comes from
vdig through kit buffers and is given apart.

================================================  ========  ========  ========
Supply                                            tt        slow      fast
================================================  ========  ========  ========
vdd, vrefp and level shifter (power row, 250 nW)  145.4     139.6     231.4
of which level shifter on vdig                    21.8      17.5      32.8
drive from vdig                                   83.7      64.2      110.8
================================================  ========  ========  ========

All figures are in nW. The row holds at typical only. Most of the rise at
fast is the comparator's current from vdd. About half of the comparator's
draw at ff is leakage of the latch's off PMOS, which carries vdd for the
rest of each evaluation once the comparator has decided (design notes). The
6 µm restore devices of the drivers cost 1 nW of reference power and about
8 nW of drive at tt, and the level shifter's minimum output pull-up saved
1.6 nW, so the row at tt is 0.2 nW below the 145.6 nW it read before.

6.1 Power by supply and block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below splits the draw of each supply into switching and static
power at the three corners and at the crossing ff_passives_high (ff devices,
0.9 V and 70 C with resistors and MIM high). It is generated by ``make
power`` and must not be edited by hand. The idle comparator sits in reset,
so leakage that flows only while it evaluates counts as switching power.
At ff that leakage is most of the comparator's rise over typical (design
notes).

.. include:: power_table.inc

7 Dynamic performance
---------------------

ENOB and SNDR come from the real-number model of the converter
(model/sar_adc_model.sv), which takes the bit weights of the extracted array,
the comparator's trip point at each of the eight decisions' common modes,
its noise at both ends of that range and the hold droop from block runs at
the same corner and mismatch draw, all on the extracted blocks, and runs the
product logic as its sequencer. The sine is coherent, 127 cycles in 1024
samples at -0.5 dBFS and 50 kS/s, and ENOB is (SNDR - 1.76) / 6.02 with no
correction for the signal level. The same run converts a ramp of 16
conversions a code for missing codes. The model against the transistors
agrees to 0 LSB on the 16 DC code centres at tt, slow and fast (model_dc,
model_agreement, at most 1 LSB, CI).

.. list-table::
   :header-rows: 1
   :widths: 40 16 22 22

   * - Figure
     - Limit
     - Result
     - Run
   * - ENOB at tt (enob_tt, stretch; enob_typical)
     - 7.7 bits; 7.3 bits
     - 7.871 bits
     - model_sine, CI
   * - SNDR at tt
     - 
     - 49.15 dB
     - model_sine, CI
   * - ENOB at slow, 70 C, nominal devices
     - 
     - 7.899 bits
     - model_sine, ``make model``
   * - ENOB at slow, 70 C, 40 mismatch draws (enob_mismatch)
     - 7.3 bits in 21 of 40
     - 7.798 to 7.904 bits, 40 of 40
     - model_sine, CI
   * - ENOB at fast, 40 mismatch draws
     - 
     - 7.784 to 7.878 bits
     - model_sine, CI
   * - draws with no missing code on the ramp at fast (model_no_missing_fast)
     - 38 of 40
     - 40 of 40
     - model_sine, CI
   * - ENOB of 16384 samples, 1021 cycles, at tt and slow 70 C
     - 
     - 7.885 and 7.900 bits
     - ``make model``
   * - ENOB at slow 70 C over 40 draws with MIM units at 2.8 %/sqrt(area), a what-if
     - 
     - 7.815 to 7.908 bits, 40 of 40 at 7.3 or more
     - ``make model``

An ideal 8-bit quantiser gives 7.914 bits on the same sine. The spectrum of
the long record at tt is plotted below.

.. image:: img/model_spectrum_tt.png
   :width: 80 %

8 Static linearity
------------------

DNL from the measured bit weights of the extracted array is given in
section 4. Over 40 draws of the kit's MIM mismatch at tt the worst DNL is
0.106 to 0.124 LSB. With the unit errors drawn at the 2.8 % over the square
root of the area in µm² that the array was sized for, a what-if on the
nominal weights of the extracted array gives a worst DNL of 0.279 LSB, with
40 of 40 draws within 0.5 LSB (measure/dnl_whatif.py).

DNL and INL over all 256 codes come from a slow ramp of 32 conversions a code
on the model, by code density with an end-point fit (``make model``). They
include the comparator noise and the trip point at each decision's common
mode from the block runs.

=========================  ================  ================
Figure                     tt                slow, 70 C
=========================  ================  ================
DNL (LSB)                  -0.125 to 0.188   -0.094 to 0.156
INL (LSB)                  -0.192 to 0.203   -0.191 to 0.160
missing codes              0                 0
=========================  ================  ================

.. image:: img/model_ramp_slow_70.png
   :width: 80 %

No code is missing on the model at tt and at slow and 70 C on nominal
devices, in 40 of 40 mismatch draws at slow and 70 C and in 40 of 40 at fast
(CI). On transistors the mid-scale sweep misses no code in three draws at
fast and three at fast with 0.75 V, with codes 127 and 128 between 0.5 and
1.75 LSB wide (``make sweep``, Corners, crossings and mismatch, section 4).
At fast with vdd at 0.75 V, 10 of 40 comparator draws move their trip point
by more than half an LSB over the conversion (section 4), so no missing
codes is not claimed for every draw there.

9 Figure of merit
-----------------

The Walden figure of merit is P / (2^ENOB · fs). With the power row's
145.4 nW at tt, the model's 7.866 bits and 50 kS/s it is 12.5 fJ per
conversion step. Counting also the 83.7 nW of drive from vdig it is
19.6 fJ per conversion step. The 0.5 V original reported 75 nW and 7.89 bits,
about 6.3 fJ per conversion step by the same formula.

10 Area and layout
------------------

Every analog block is drawn by its own klayout.db script and signed off in
its own configuration (DRC in Magic and KLayout, LVS in netgen, extraction
and one row on the block alone, ``make layout``). The whole-converter
benches simulate the extracted blocks. The areas below are the drawn
outlines, and the core column counts each block as often as the core
instances it.

=============  ===============  ===========  ==========  ===========
Block          Size (µm)        Area (µm²)   Instances   Core (µm²)
=============  ===============  ===========  ==========  ===========
dac_array      124.60 x 104.65  13,039       2           26,078
sample_switch  1.43 x 2.87      4.1          2           8.2
dac_driver     1.97 x 7.36      14.5         14          203.0
comparator     12.25 x 21.76    266.5        1           266.5
level_shifter  13.05 x 4.13     54.0         1           54.0
sum                                                      26,610
=============  ===============  ===========  ==========  ===========

The DAC array places its 23 units of 300 fF common-centroid inside a ring of
dummy units, with top plates on met4 and t and x routed apart with a
grounded shield between them. t carries no MIM top-up. The worst bit weight
against 64 to 1 is 0.045 to 0.057 LSB over the corners (dac_ratios, CI run of
2026-12-25).

The comparator is drawn as mirror halves about its centre line. Each input
device is two fingers of 2.5 by 1 µm and each driver four fingers of 3.05 by
0.15 µm, in common-centroid rows that read A B B A and A B B A A B B A,
with a tap between neighbouring islands and shorted dummies at both ends.
da and db run under the pair and inp and inn over it on near and far tracks
that swap nets at the centre line, so each net of a pair is the other's
mirror image. The routes of sa and sb and of xa and xb are mirror images,
and open stubs of clk and clkb balance the clock couplings of xa and xb, da
and db, and sa and sb within 2.4 aF. Its systematic offset on the extracted
netlist is 0.049 mV at tt, 0.029 mV at slow and 0.068 mV at fast
(systematic_offset, at most 0.547 mV, ``signoff run
signoff/comparator.toml``, CI). Magic extracts each finger as its
own device, so each finger draws its own mismatch in the offset runs.

.. image:: img/comparator.png
   :width: 35 %

.. image:: img/dac_array.png
   :width: 60 %

The SAR logic, placed and routed by the stock OpenROAD flow (``make
logic-flow``), holds 205 cells (30 flip-flops) of 1,784 µm² in an 80 by
80 µm block. The top level that joins the core and the logic is not drawn,
and its routes are estimated in sar_core and sar_adc.

The MSB step on the extracted core at slow is plotted below (dac_step,
``make plots``). The plot was made before the drivers' restore devices were
widened, when the step settled in 228 ns; it now settles in 17.6 ns (CI).

.. image:: img/dac_step_slow.png
   :width: 80 %

11 Departures from the 0.5 V original
-------------------------------------

The design follows the set-and-down converter of the master's thesis "8-bit
50ksps ULV SAR ADC" (Norwegian University of Science and Technology, 2015),
which ran at 0.5 V in a 130 nm process with 75 nW and an ENOB of 7.89
(sections 2.3.7 and 4). SKY130 thresholds of 0.4 to 0.6 V leave the
comparator and the drivers no overdrive at 0.5 V, so the analog supply is
0.75 to 0.9 V and the logic runs at 1.8 V. The capacitors are cap_mim_m3_1
units of 300 fF in place of MOM capacitors. Their size is set by the
top-plate parasitic, which must equal a sixteenth of a unit and still hold a
comparator pair large enough for the offset rows; matching alone would allow
units of half the size. The kit's MIM mismatch model (0.47 % over the square
root of the area in µm²) is six times smaller than the 2.8 % that the array
was sized for, and the DNL at 2.8 % is given as a what-if in section 8.

12 Open items
-------------

Three rows of the project's own are open and stand in signoff/pending with
their best figures. On the common-centroid comparator the trip point stays
within 0.5 LSB of its value at 0.35 V in 34 of 40 mismatch runs at fast
(offset_shift_fast, 39 of 40 on the interleaved comparator) and in 26 of 40
at fast with vdd at 0.75 V (offset_shift_fast_low_supply, best 30 of 40),
against 38. Four attempts at the second are recorded in the design notes.
The first decision of a conversion at slow takes 802 ns in place against
740 ns (decision_time_in_place). The top level that joins the core and the
logic is not drawn. ``make model``, ``make sweep`` and ``make plots`` were
last run before the drivers' restore devices were widened and the
comparator was redrawn, so the model's DNL, INL and ramp figures and the
plots come from that design.
