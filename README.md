# Khusar

Khusar is an 8-bit, 50 kS/s, fully differential SAR ADC hard macro for
battery-powered SKY130 microcontrollers. The analog supply runs from 0.75 to
0.9 V over 0 to 70 C, full scale is ±0.7 V differential from a 0.7 V
reference (LSB 5.469 mV), and the input common mode is 0.35 V. Each input is
sampled on the top plate of its own split capacitive DAC, the MSB is decided
before any switching, and each later decision pulls exactly one bottom plate
of the higher side from vrefp to vrefn (set-and-down switching). A PMOS-input
dynamic amplifier with a latch compares the two top plates, a level-up shifter
hands the decision to the 1.8 V SAR logic, and the logic drives the plates
through inverters between vrefp and vrefn.

```
 vinp ─[sample_switch]─ tp ──┬──────────────[comparator]── outp/outn ─[level_shifter]─ dec ─┐
                        xp ──┤ dac_array P                      ▲ cmp_clk                  │
                             └─ 7 bottom plates ◄─[7 dac_driver]◄───────── dac_p[6:0] ─────┤
 vinn ─[sample_switch]─ tn ──┬── (same, N side) ◄─[7 dac_driver]◄───────── dac_n[6:0] ─────┤
                        xn ──┘                                                [sar_logic, 1.8 V]
                                     sample ──────────────────────────────────────────────┘
```

## 1 Results

Every analog block is drawn, and every figure below comes from its extracted
layout: the whole-converter and block benches simulate the extracted sample
switches, DAC arrays, drivers, comparator and level shifter, and only the
kit's logic cells stay schematics. Figures come from the clean-clone CI run
of 2026-12-25 (`signoff run` of each configuration in signoff/), except where
the run column names another. signoff labels its row lines "met on the
schematic" even where a bench holds extracted blocks. Rows and cases not met are
listed in `signoff/pending` with the reason.

| Figure | Limit | Result | Corner | Run |
|---|---|---|---|---|
| 16 DC codes, worst error (dc_codes_tt, dc_codes) | at most 1 LSB | 0 LSB at every corner | tt, slow, fast | adc_dc |
| codes 127 and 128 after full scale of the other sign (mid_codes, mid_codes_low_supply) | 0 LSB | 0 LSB at every corner and at fast with 0.75 V | tt, slow, fast | adc_mid |
| start to end of conversion (eoc_clocks) | at most 9 clocks | 9 clocks | tt, slow, fast | adc_dc |
| analog, reference and level-shifter power at 50 kS/s (power) | at most 250 nW | 145.4 nW, of which level shifter 21.8 nW | tt | adc_dc |
| the same power at the other corners, no row | none | 139.6 nW (slow), 231.4 nW (fast); by supply and block in the datasheet | slow, fast | adc_dc, `make power` |
| drive of sampling switches, comparator clock and plate drivers from vdig (drive_nw) | none | 83.7 nW (tt), 64.2 nW (slow), 110.8 nW (fast) | tt, slow, fast | adc_dc |
| MSB step settled to 0.25 LSB (dac_settle) | at most 1100 ns | 17.6 ns | slow | dac_step |
| worst DNL from bit weights at most 0.5 LSB (dnl_mismatch) | share at least 0.95 of 40 | 40 of 40; worst DNL 0.106 to 0.124 LSB | tt, 40 mismatch runs | dac_weights |
| end-transition error from bit weights, worse end, no row | none | -0.121 LSB (tt), -0.024 LSB (slow), -0.234 LSB (fast) | tt, slow, fast | dac_weights, `signoff sim` |
| worst bit weight against 64 to 1 (dac_ratios) | at most 0.1 LSB | 0.045 to 0.057 LSB | tt, slow, fast | dac_caps, signoff/dac_array.toml |
| top-plate droop difference over one conversion (hold_droop) | at most 0.1 LSB | 0.0020 LSB | fast | hold_droop |
| comparator decision at dec for 0.1 LSB after an opposite decision (decision_time) | at most 740 ns | 53.1 ns (tt), 721.4 ns (slow), 15.2 ns (fast) | tt, slow, fast | comp_offset |
| first decision of a conversion at dec for 0.1 LSB, on the extracted core (decision_time_in_place) | at most 740 ns | 59.4 ns (tt), 801.9 ns (slow), 17.2 ns (fast), open in signoff/pending | tt, slow, fast | comp_kick |
| move of the floating top plates' difference before the latch fires, last decisions of 0.25 LSB (kick_error) | at most 0.1 LSB | 0.032 LSB (tt), 0.017 LSB (slow), 0.068 LSB (fast) | tt, slow, fast | comp_kick |
| decisions against the sign of their residue, 64 decisions a corner (kick_decisions) | 0 | 0 | tt, slow, fast | comp_kick |
| comparator trip point after earlier decisions (decision_memory) | at most 0.1 LSB | 0.0013 LSB (tt), 0.0397 LSB (slow), 0.0004 LSB (fast) | tt, slow, fast | comp_memory |
| comparator noise at 70 C, estimate from .noise (comp_noise) | at most 0.25 LSB rms | 0.049 (tt), 0.044 (slow), 0.056 LSB rms (fast) | tt, slow, fast at 70 C | comp_noise |
| comparator systematic offset, nominal devices (systematic_offset) | at most 0.547 mV | 0.049 (tt), 0.029 (slow), 0.068 mV (fast) | tt, slow, fast | comp_trip, signoff/comparator.toml |
| comparator offset shift below 0.5 LSB (offset_shift) | share at least 0.95 of 40 | 40 of 40; shift sigma 0.60 mV | slow, 40 mismatch runs | comp_offset |
| the same at fast (offset_shift_fast) | share at least 0.95 of 40 | 34 of 40; shift sigma 1.94 mV, worst 4.28 mV, open in signoff/pending | fast, 40 mismatch runs | comp_offset |
| the same at fast with 0.75 V (offset_shift_fast_low_supply) | share at least 0.95 of 40 | 26 of 40; shift sigma 2.90 mV, worst 6.59 mV, open in signoff/pending | fast, vdd 0.75 V, 40 mismatch runs | comp_offset |
| untrimmed comparator offset sigma (offset_sigma, stretch) | at most 8 mV | 7.17 mV (tt), 7.35 mV (slow), 6.92 mV (fast) | 40 mismatch runs at each | comp_offset |
| model ENOB (enob_tt, stretch; enob_typical) | at least 7.7 bits; at least 7.3 bits | 7.866 bits | tt | model_sine |
| model ENOB of 7.3 bits or more (enob_mismatch) | share at least 0.525 of 40 | 40 of 40; ENOB 7.821 to 7.904 bits | slow, 70 C, 40 mismatch runs | model_sine |
| model with no missing code on a ramp (model_no_missing_fast) | share at least 0.95 of 40 | 40 of 40, no missing code; ENOB 7.777 to 7.883 bits | fast, 40 mismatch runs | model_sine |
| model against transistors on 16 DC codes (model_agreement) | at most 1 LSB | 0 LSB at every corner | tt, slow, fast | model_dc |
| SAR logic self-checking bench (logic_bench) | 0 failures | 0 | none | logic_tb |
| outputs unknown after reset (logic_reset) | 0 outputs | 0 | none | logic_reset |
| routed logic slack and violations, 5 % derate (logic_setup_slack, logic_hold_slack, logic_route) | at least 0 ns; 0 | 9.652 ns setup (slow), 0.294 ns hold (fast), 0 violations | ss 100 C 1.60 V and ff -40 C 1.95 V cells | logic_flow |
| sampling switch tracking to 0.25 LSB (track_settle) | at most 1100 ns | 262 ns (tt), 794 ns (slow), 171 ns (fast) | tt, slow, fast | switch_track, signoff/sample_switch.toml |
| largest plate restored to 0.25 LSB (driver_restore) | at most 2000 ns | 84 ns (tt), 168 ns (slow), 54 ns (fast) | tt, slow, fast | driver_restore, signoff/dac_driver.toml |
| level shifter delay (shifter_delay, held_state) | at most 100 ns; held | 8.3 ns (tt), 16.1 ns (slow), 6.1 ns (fast); held at every corner | tt, slow, fast | shifter_delay, signoff/level_shifter.toml |
| DRC (Magic and KLayout) and LVS (netgen) of every drawn block | clean | no violation, every block matches | none | `make layout` |
| drawn area: array 13,039, switch 4.1, driver 14.5, comparator 266.5, level shifter 54.0 µm² | none | 26,610 µm² in the core (two arrays, two switches, 14 drivers) | none | layout/areas.py, `make layout` |

On transistors the mid-scale sweep (37 inputs from -4.5 to +4.5 LSB in
quarter-LSB steps, `make sweep`, last run before the restore devices were
widened and the comparator redrawn) misses no code in three mismatch draws
at fast and three at fast with 0.75 V; codes 127 and 128 are 0.5 to 1.75 LSB
wide there (doc/corners.rst). The claim of no missing codes holds for those
draws and, on the model, for 40 of 40 draws at fast and at slow and 70 C.

The crossings of the specification's ranges (slow and cold, fast and hot at
0.75 V, devices against passives, the two supplies crossed, and slow with
vdig at 1.95 V) are tabled in doc/corners.rst from `make crossings`. adc_dc
converts its 16 code centres exactly at every crossing, adc_mid its codes
127 and 128 and its full-scale inputs, and every other row is met at each
of them. signoff sim also judges the power row, which holds at typical only,
at each crossing and prints it as missed at ff with resistors and MIM high
(250.8 nW).

![Comparator](doc/img/comparator.png)
![DAC array, one side](doc/img/dac_array.png)

## 2 Getting started

The converter is simulated with ngspice 45 (d_cosim with Verilator 5), Icarus
Verilog, the SKY130 PDK under `$PDK_ROOT` and the sign-off command `signoff`,
all of which must be on the machine. The logic flow also needs OpenROAD and
the stock OpenROAD flow scripts under `$FLOW_HOME`. On a fresh machine, the following two
commands install the build tools and the Python test packages, build the
cosimulated logic, convert the 16 DC inputs at typical and run the tests.

```
sudo apt-get install -y make g++ && python3 -m pip install pytest numpy
make tt test
```

`make tt VIN=0.31` converts one differential input (ideal code 184).

| Command | Runs |
|---|---|
| `make tt` | whole converter on transistors at typical, 16 DC inputs, codes against ideal. `VIN` converts one differential input instead and must be a number of volts from -0.7 to 0.7, plain or with an exponent (3.1e-1), which keeps both inputs within 0 to 0.7 V. Any other VIN stops make before it builds or simulates |
| `make corners` | every analog testbench at typical, slow and fast |
| `make mc` | the fixed-seed mismatch runs (DNL at typical, comparator offset and its shift at typical, slow and fast, the last also at 0.75 V), then a what-if of the worst DNL over 40 draws at the planned MIM mismatch of 2.8 % over the square root of the area, then `make sweep` |
| `make sweep` | the mid-scale sweep on transistors (37 inputs from -4.5 to +4.5 LSB in quarter-LSB steps) at fast and at fast with 0.75 V, three mismatch draws each, codes and widths written to build/sweep/records.txt |
| `make layout` | draws every analog block (build/layout/*.gds), signs each off with its own configuration (`signoff run signoff/BLOCK.toml`: DRC, LVS, extraction, the block's own row and, for the array and the comparator, a planted layout fault), reruns dac_weights at tt and dac_step at slow on the extracted core, and prints each block's area and their sum |
| `make crossings` | each block's shortest testbench, adc_dc's 16 code centres and adc_mid at the corner crossings of `crossings/crossings.toml`, tabled from signoff's own lines (`BENCH=` and `CROSSING=` narrow it) |
| `make model` | real-number model at typical and at slow 70 C, then a long spectrum, a ramp's DNL and INL and an ENOB what-if at the planned MIM mismatch, written to build/model/records.txt |
| `make power` | the adc_dc deck and the idle converter (adc_idle) at tt, slow, fast and ff_passives_high, then the datasheet's table of switching and static power by supply (doc/power_table.inc), about 13.5 min of CPU |
| `make test` | tests of the measurement code and of the model |
| `make plots` | runs `make model` and the MSB step at slow, then redraws the datasheet's plots in doc/img (installs matplotlib) |
| `make logic` | SAR logic self-checking testbench and Icarus reset test, then the logic through the stock OpenROAD flow with its timing at both library corners (`make logic-flow`) |
| `make signoff` | `signoff run signoff/khusar.toml`, the whole sign-off |

## 3 Sign-off

The project needs the `signoff` command, which runs every testbench at the
corners of the locked limits in `signoff/khusar.limits.toml` and judges each
figure. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that
ends in `SIGNOFF OPEN` has every failing item listed in `signoff/pending`,
which CI prints, with the reason it is still open.

Two clean-clone CI runs of 2026-12-25 on this design (`.ci/run`, empty HOME,
8 cores) took 40 min 21 s and 45 min 10 s of wall time, with 296 and 334 min
of CPU, over the 30 minutes that CI is held to; the figures of this README
are those of the second, whose sign-off figures are the same as the first's.
The first ended in `SIGNOFF FAIL`, because offset_shift_fast was not yet
listed in signoff/pending. The five drawn blocks' configurations
(signoff/dac_array.toml, sample_switch.toml, dac_driver.toml, comparator.toml
and level_shifter.toml) ended in `SIGNOFF PASS`, with the planted layout
faults of the array and the comparator caught. signoff/khusar.toml ended in
`SIGNOFF OPEN` with its four planted faults caught and three rows open,
offset_shift_fast, offset_shift_fast_low_supply and decision_time_in_place,
which stand in signoff/pending with their best figures. Most of the CPU is
model_sine's 81 runs at slow and 70 C and at fast, each with its own block
runs, and within them hold_droop (about 92 s a run under full load). CI
prints each bench's count of decks run and their time.

## 4 Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | faults found in the plan, their fixes and the runs that cover them |
| doc/design_notes.rst | design failures met on the way, with cause and fix |
| doc/logic.rst | SAR state machine, ports, timing and implementation |
| doc/model.rst | real-number model, its parameters, benches and results |
| doc/corners.rst | crossings, corners and mismatch runs with their results |
| doc/datasheet.rst | datasheet: pins, operating conditions, characteristics over the corners, timing, power, area |
