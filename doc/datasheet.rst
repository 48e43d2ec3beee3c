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
vinp, vinn    in         analog           input, 0 to 0.7 V each, common mode 0.35 V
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

The figures of this datasheet hold over the following conditions. The corners
named in the tables are tt (tt devices, vdd 0.8 V, vdig 1.8 V, 27 C), slow (ss
devices, resistors and MIM high, vdd 0.75 V, vdig 1.6 V, 0 C) and fast (ff
devices, resistors and MIM low, vdd 0.9 V, vdig 1.95 V, 70 C).

===================================  ======  ======  ======  =====
Condition                            Min     Typ     Max     Unit
===================================  ======  ======  ======  =====
analog supply vdd                    0.75    0.80    0.90    V
logic supply vdig                    1.60    1.80    1.95    V
reference vrefp                              0.70            V
temperature                          0       27      70      C
input common mode                            0.35            V
differential input (full scale)      -0.7            0.7     V
clock                                        450             kHz
source impedance of each input               1               kOhm
===================================  ======  ======  ======  =====

4 Electrical characteristics
----------------------------

Each figure is given at its limit beside the minimum, typical and maximum
over the three corners, with the run that made it. "Extracted array" means
that the DAC array was simulated from its extracted layout and every other
block from its transistor schematic. The runs are ``make corners``,
``make mc`` and ``make layout`` of 2026-12-25, recorded in the Corners,
crossings and mismatch document.

===============================================  ===========  ========  ========  ========  ====================  ===================
Characteristic                                   Limit        Min       Typ       Max       View                  Run
===============================================  ===========  ========  ========  ========  ====================  ===================
worst error of 16 DC code centres (LSB)          1            0         0         0         extracted array       adc_dc, corners
conversion, start to eoc (clocks)                9            9         9         9         extracted array       adc_dc, corners
gain error from bit weights (LSB)                             -0.043    +0.011    +0.055    extracted array       dac_weights, corners
worst DNL from nominal bit weights (LSB)                      0.085     0.097     0.111     extracted array       dac_weights, corners
worst DNL over 40 mismatch draws at tt (LSB)     0.5          0.095               0.124     extracted array       dac_weights, mc
MSB step settled to 0.25 LSB (ns)                1100 (slow)  61.3      101.3     228.1     extracted array       dac_step, corners
comparator decision at dec, 0.1 LSB (ns)         740          21.3      69.7      651.5     schematic             comp_offset, corners
comparator noise at 70 C (LSB rms)               0.25         0.061     0.063     0.068     schematic, estimate   comp_noise, corners
comparator memory (LSB)                          0.1          0.0004    0.0004    0.0013    schematic             comp_memory, corners
top-plate droop over a conversion (LSB)          0.1 (fast)   0.0003    0.0003    0.0021    extracted array       hold_droop, corners
===============================================  ===========  ========  ========  ========  ====================  ===================

The comparator noise is an estimate from .noise, because ngspice has no
periodic noise analysis. Its method is in the design review.

The comparator offset is untrimmed. Over 40 mismatch runs its sigma is
7.60 mV at tt, 7.78 mV at slow and 7.44 mV at fast (schematic, comp_offset;
the specification's stretch limit is 8 mV). Its shift between 0.35 V and near
0 V common mode has a sigma of 0.26 mV at slow, where 40 of 40 runs stay
below 0.5 LSB, and 3.8 mV at fast, where 20 of 40 do.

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
to decide. At slow the MSB step settles in 228 ns and the decision reaches
the logic in 651 ns. The routed SAR logic has 9.65 ns of setup slack at its
slow library corner and 0.29 ns of hold slack at its fast one, with a 5 %
derate and no routing violation (``make logic-flow``).

6 Power
-------

Power is the average of a 16-conversion transient at 50 kS/s, taken supply by
supply (adc_dc on the extracted array, ``make corners``). The specification's
limit of 250 nW at typical covers the analog supply, the reference and the
level shifter. The drive of the sampling switches, the comparator clock and
the plate drivers comes from vdig through kit buffers and is given apart.

================================================  ========  ========  ========
Supply                                            tt        slow      fast
================================================  ========  ========  ========
vdd, vrefp and level shifter (power row, 250 nW)  126.6     124.4     174.9
of which level shifter on vdig                    20.6      15.4      50.8
drive from vdig                                   60.8      46.8      83.3
================================================  ========  ========  ========

All figures are in nW.

7 Dynamic performance
---------------------

ENOB and SNDR come from the real-number model of the converter
(model/sar_adc_model.sv), which takes the bit weights of the extracted array,
the comparator's offset and noise at both common modes and the hold droop
from block runs at the same corner and mismatch draw, and runs the product
logic as its sequencer. The sine is coherent, 127 cycles in 1024 samples at
-0.5 dBFS and 50 kS/s, and ENOB is (SNDR - 1.76) / 6.02 with no correction
for the signal level. The model against the transistors agrees to 0 LSB on
the 16 DC code centres at tt, slow and fast (model_dc, model_agreement, at
most 1 LSB).

.. list-table::
   :header-rows: 1
   :widths: 40 16 22 22

   * - Figure
     - Limit
     - Result
     - Run
   * - ENOB at tt (enob_tt, stretch)
     - 7.7 bits
     - 7.889 bits
     - model_sine, ``make model``
   * - SNDR at tt
     - 
     - 49.25 dB
     - model_sine, ``make model``
   * - ENOB at slow, 70 C, nominal devices
     - 
     - 7.908 bits
     - model_sine, ``make model``
   * - ENOB at slow, 70 C, 40 mismatch draws (enob_mismatch)
     - 7.3 bits in 21 of 40
     - 7.842 to 7.898 bits, 40 of 40
     - model_sine, ``signoff sim --samples 40``
   * - ENOB of 16384 samples, 1021 cycles, at tt and slow 70 C
     - 
     - 7.893 and 7.896 bits
     - ``make model``
   * - ENOB at slow 70 C over 40 draws with MIM units at 2.8 %/sqrt(area), a what-if
     - 
     - 7.821 to 7.921 bits, 40 of 40 at 7.3 or more
     - ``make model``

An ideal 8-bit quantiser gives 7.914 bits on the same sine. The spectrum of
the long record at tt is plotted below.

.. image:: img/model_spectrum_tt.png
   :width: 80 %

8 Static linearity
------------------

DNL from the measured bit weights of the extracted array is given in
section 4. Over 40 draws of the kit's MIM mismatch at tt the worst DNL is
0.095 to 0.124 LSB. With the unit errors drawn at the 2.8 % over the square
root of the area in µm² that the array was sized for, a what-if on the
nominal weights of the extracted array gives a worst DNL of 0.265 LSB, with
40 of 40 draws within 0.5 LSB (measure/dnl_whatif.py, ``make mc``).

DNL and INL over all 256 codes come from a slow ramp of 32 conversions a code
on the model, by code density with an end-point fit (``make model``). They
include the comparator noise of the block runs.

=========================  ================  ================
Figure                     tt                slow, 70 C
=========================  ================  ================
DNL (LSB)                  -0.125 to 0.187   -0.126 to 0.156
INL (LSB)                  -0.164 to 0.191   -0.143 to 0.143
missing codes              0                 0
=========================  ================  ================

.. image:: img/model_ramp_slow_70.png
   :width: 80 %

9 Figure of merit
-----------------

The Walden figure of merit is P / (2^ENOB · fs). With the power row's
126.6 nW at tt, the model's 7.889 bits and 50 kS/s it is 10.7 fJ per
conversion step. Counting also the 60.8 nW of drive from vdig it is
15.8 fJ per conversion step. The 0.5 V original reported 75 nW and 7.89 bits,
about 6.3 fJ per conversion step by the same formula.

10 Area and layout
------------------

The DAC array of one side is drawn and signed off (DRC in Magic and KLayout,
LVS in netgen, ``make layout``). It measures 124.60 by 104.65 µm
(13,039 µm²), so both sides take 26,079 µm². Its 23 units of 300 fF and the
top-up are placed common-centroid inside a ring of dummy units, with top
plates on met4 and t and x routed apart with a grounded shield between them.
The extracted t-x coupling is 0.67 fF and the worst bit weight against 64 to 1
is 0.045 to 0.057 LSB over the corners (dac_ratios).

The rest of the macro is not drawn. The sample switches, 14 drivers,
comparator and level shifter hold 60 transistors, estimated at about
2,000 µm² with about 30 µm² a device for its spacing and wiring. The SAR
logic, placed and routed by the stock OpenROAD flow (``make logic-flow``),
holds 205 cells (30 flip-flops) of 1,784 µm² in an 80 by 80 µm block. The
macro is therefore about 26,080 + 2,000 + 6,400 = 34,500 µm², of which only
the arrays and the logic are laid out.

.. image:: img/dac_array.png
   :width: 60 %

The MSB step on the extracted array at slow is plotted below.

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

No row of the specification is open. The array is the only analog block
drawn; the sample switches, drivers, comparator and level shifter are
simulated from their schematics with estimated wire loads.
