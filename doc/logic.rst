.. ============================================================================
.. logic.rst  --  SAR logic of the Khusar ADC
.. ============================================================================

SAR logic
=========

1 Design
--------

The SAR logic is a synchronous state machine at the logic supply vdig. It
samples both inputs for one clock cycle, lets the comparator decide the MSB
with no switching, and then pulls one bottom plate of the higher side after
each decision (set-and-down switching). A conversion takes nine cycles of the
450 kHz clock.

A conversion is counted by busy and a four-bit step register. Each decision
bit b7 to b1 is held in its own flop, decision[i], and a second flop,
decided[i], marks that it has been taken. The plate controls are derived from
both, dac_p = decided & decision and dac_n = decided & ~decision, so plate j
is set by bit j + 1 and falls on the side that was higher. The comparator
clock is the inverted clock gated by a registered enable.

A late comparator decision can move dec inside the setup window of the
capturing flops. If dec fed the result bit, dac_p[j] and dac_n[j] separately,
the flops could resolve differently and pull both plates or neither, which is a
64 LSB error at the MSB. dec is therefore sampled by exactly one flop per bit,
and the result bit and both plate controls are taken from its output.

2 Ports
-------

The logic has the following ports, all at vdig.

============  =========  ====================================================
Port          Direction  Function
============  =========  ====================================================
clk           in         450 kHz conversion clock
rst_n         in         asynchronous reset, active low, idles the converter
start         in         sampled at the rising edge, held high converts back
                         to back
dec           in         held comparator decision, 1 when the P top plate is
                         above the N top plate
sample        out        sampling switches closed (both tops track)
cmp_clk       out        comparator evaluates while high
dac_p[6:0]    out        P bottom plates, 1 pulls the plate to vrefn
dac_n[6:0]    out        N bottom plates, 1 pulls the plate to vrefn
data[7:0]     out        offset binary result, held until the next eoc
eoc           out        high for one cycle when data is new
============  =========  ====================================================

The result is data = floor(VIN / LSB + 128) for VIN = vinp - vinn, clipped to
0 and 255, with LSB = 1.4 V / 256 = 5.469 mV.

3 Timing
--------

Edges are the rising clock edges counted from the one at which start is seen
(edge 0). The sequence is given in the following table.

==========  =====================================================================
Edge        Action
==========  =====================================================================
0           sample rises, every plate is restored (dac_p = dac_n = 0)
1           sample falls (hold), cmp_clk is enabled
k + 1       b(8 - k) is captured, plate 7 - k of the higher side falls (k = 1 to 7)
9           b0 is captured, data is loaded, eoc rises for one cycle, cmp_clk is disabled
==========  =====================================================================

cmp_clk is high in the low half of cycles 1 to 8 only, so the comparator
evaluates at cycles 1.5 to 8.5 and is reset at each rising edge. If start is
high at edge 9, that edge is edge 0 of the next conversion, and a conversion
follows every nine cycles. A start seen during a conversion before edge 9 is
ignored. After a conversion that is not followed by another, the plates stay
where they fell until the next edge 0.

The enable of cmp_clk changes only a clock-to-output delay after a rising edge,
when the inverted clock is already low, so cmp_clk cannot glitch. The plate
controls are each an AND of two flops that change at the same edge, so a
gate-level implementation can show a pulse of some tens of picoseconds on the
side that does not fall. The top plates float and the capacitor network is
linear, so such a pulse leaves no error, and the comparator is in reset at
that time.

4 Registers
-----------

The state is held in the following registers, all cleared by rst_n.

===============  =====  ========================================================
Register         Bits   Content
===============  =====  ========================================================
busy             1      set from edge 0 to edge 9
step             4      number of the last edge of the conversion
sample           1      sampling phase
cmp_enable       1      gates the inverted clock onto cmp_clk
decision[7:1]    7      b7 to b1, one flop each
decided[7:1]     7      bit taken in this conversion
data[7:0]        8      result, data[0] is the one flop of b0
eoc              1      end of conversion
===============  =====  ========================================================

5 Reset
-------

While rst_n is low, sample, cmp_clk, eoc and every plate control are low, and
data reads 0. The converter stays idle after reset until start is seen.
Asserting rst_n during a conversion ends it at once, and no eoc is given for
it.

6 Cosimulation
--------------

In ngspice the logic runs through d_cosim from a library that Verilator builds
(``make cosim`` gives build/cosim/sar_logic.so). The vlnggen script does not
keep the port order of the module, so the wrapper sar_logic_cosim has one input
and one output vector. d_cosim maps the first pin of each list in the instance
to the most significant bit, and the pins are listed in the following order.

=======  ==================================================================
Vector   Pins, first to last
=======  ==================================================================
input    clk, rst_n, start, dec
output   sample, cmp_clk, dac_p[6:0], dac_n[6:0], data[7:0], eoc
=======  ==================================================================

The deck that includes the converter top sar_adc defines the model, for
example:

.. code-block:: spice

   .model sar_logic_cosim d_cosim simulation="$ROOT/build/cosim/sar_logic.so"

In sar_adc, bridges convert at vdig / 2 on the way in and drive 0 and vdig on
the way out, following the corner's vdig, with their default delay of 1 ns.
sample, cmp_clk and the 14 plate controls reach the analog core through
sky130_fd_sc_hd__buf_2 buffers at vdig. data and eoc leave as vdig-level
nets. The library keeps its output state in static storage, so a simulation
can hold one instance of it.

7 Verification
--------------

The logic is checked by two RTL simulations that no analog corner bears on.

``make logic-bench`` runs a self-checking testbench in Verilator around the
converter's real-number model (model/sar_adc_model.sv), which holds the
product logic, so logic and model are checked together. The model is given
binary weights and no offset, noise or droop, so that its codes must equal the
ideal ones, and its comparator decides 100 ns after cmp_clk rises. The
testbench keeps its own reference of the two top plates to know which side
must fall at each decision. It converts the centres of codes 0, 1,
127, 128, 254 and 255, inputs beyond full scale, 300 random inputs from a
fixed seed, a stream of 40 back-to-back conversions and conversions after
resets in mid-conversion and during eoc. At every edge it checks data against
the ideal code, eoc at the ninth edge and for one cycle, sample and cmp_clk,
exactly one plate of the side that was higher falling at each decision, and
no plate rising during a conversion. It prints ``failures``.

``make logic-reset`` runs in Icarus. Reset is applied with every input
unknown, the clock then runs in reset with unknown and then random inputs, and
the logic runs for 40 cycles after release with random inputs. Every output
bit found unknown (x or z) at any check counts once in ``unknown_outputs``.

The results of these runs are given in the following table.

===================  ===============  ======
Test                 Figure           Value
===================  ===============  ======
logic-bench (RTL)    failures         0
logic-reset (RTL)    unknown_outputs  0
===================  ===============  ======

The testbench checks 352 conversions in all.

8 Implementation
----------------

The logic is synthesised, placed and routed by the kit's stock OpenROAD flow
under ``$FLOW_HOME`` on the sky130hd platform with the sky130_fd_sc_hd cells.
``make logic-flow`` runs flow/run_flow.py, which calls the flow with the
settings of flow/config.mk in build/logic/flow, emptied at every run. The die
is 80 by 80 µm with a 60 by 60 µm core. The analog ports (dec, sample,
cmp_clk and the plate controls) are placed on the right edge and the host
ports on the left. The flow's LVS is not used, because its ``make lvs`` fails
as installed.

The clock tree is built before timing is repaired. The SDC is then read again
with propagated clocks and the timing is repaired at both library corners
with a setup margin of 0.1 ns and a hold margin of 0.25 ns.

8.1 Constraints
~~~~~~~~~~~~~~~

flow/sar_logic.sdc holds the following constraints. cmp_clk is a
combinational generated clock on its output port, inverted from clk, so that
its latency runs through the gate's clock input and never through the enable
register. The analog interface is timed against cmp_clk.

=====================  =========================  ======================================================
Port or clock          Constraint                 Reason
=====================  =========================  ======================================================
clk                    2222.2 ns period           450 kHz conversion clock
cmp_clk                generated, inverted clk    rises at the falling edge of clk while enabled
dec                    740 ns max, 20 ns min      decision_time limit from cmp_clk, and the 21.3 ns
                       after cmp_clk              decision measured at fast
dac_p, dac_n, sample   1100 ns before cmp_clk     dac_settle limit within the 1111 ns half cycle
start, rst_n           1111 ns max, 0 ns min      host may launch at either edge, no hold credited
                       after clk
data, eoc              1111 ns max, 0 ns min      host reads half a period later, no hold credited
                       before clk
dec drive              sky130_fd_sc_hd__inv_1     the level shifter's own output inverter
analog output loads    5 fF                       one kit buf_2 (1.7 fF) and a short wire
host output loads      20 fF                      a route to the host logic
=====================  =========================  ======================================================

A derate of 5 % is set on every cell and net delay, early (0.95) and late
(1.05), for clock and data paths alike.

8.2 Corners
~~~~~~~~~~~

The kit has no cell library at 0 or 70 C, so each corner takes the library at
the logic supply of the specification that brackets the temperature range on
the side worst for its check. On the routed logic of a first run, ss at
100 C gave 0.19 ns less setup slack than ss at -40 C, and ff at -40 C gave
0.01 ns less hold slack than ff at 100 C. The routed result is timed by flow/sta.tcl in one
OpenSTA session per corner, on parasitics extracted by OpenRCX with the
kit's rules of that corner's side, as given in the following table.

======  =============================  ======  ==========
Corner  Library                        vdig    Extraction
======  =============================  ======  ==========
slow    sky130_fd_sc_hd__ss_100C_1v60  1.60 V  max RC
fast    sky130_fd_sc_hd__ff_n40C_1v95  1.95 V  min RC
======  =============================  ======  ==========

OpenSTA infers no clock gating check for the gate that synthesis picks for
cmp_clk (a nor2b_1), so flow/sta.tcl finds that gate and checks that the
enable changes only after the rising edge of clk has closed it, and settles
before the falling edge opens it. Both margins are taken into the hold and
setup figures. The reported setup_slack_ns and hold_slack_ns are the worst
over both corners of setup, recovery and gate margins, and of hold, removal
and gate margins. route_violations is the sum of the router's DRC count, the
nets that break the antenna rule after routing, and the markers of the
flow's KLayout DRC on the final GDS.

8.3 Results
~~~~~~~~~~~

The figures in the following table are from the routed netlist of the run of
2026-12-25 (``signoff sim signoff/khusar.toml logic_flow``).

=====================================  =========  =========  ===========================================
Figure                                 slow       fast       Worst path
=====================================  =========  =========  ===========================================
setup slack, 5 % derate                9.652 ns   10.657 ns  decision[2] to dac_p[1] against cmp_clk
hold slack, 5 % derate                 0.886 ns   0.294 ns   cmp_enable at the cmp_clk gate after clk
route violations                       0                     router, antenna and KLayout DRC
standard cells                         205                   30 flip-flops, 10 clock buffers,
                                                             34 repair buffers
cell area                              1784 µm²              52 % of the core
=====================================  =========  =========  ===========================================

The flow's own final report, with both corners in one session and its
typical extraction, gave 9.059 ns of setup and 0.295 ns of hold slack. The
run takes about 70 s of wall time and 85 s of CPU time on at most two
threads.
