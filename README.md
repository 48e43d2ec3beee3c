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

Figures come from `make corners`, `make mc` and `make layout` of 2026-12-25
(recorded with their logs' figures in doc/corners.rst), except where the run
column names another. The View column says what was simulated: "extracted
array" means the DAC array's extracted layout with the schematic of every
other block; "schematic" means no drawn block is in the bench. signoff labels
its row lines "met on the schematic" in both cases. Rows not yet measured are
listed in `signoff/pending` with the reason.

| Figure | Limit | Result | View | Corner | Run |
|---|---|---|---|---|---|
| 16 DC codes, worst error (dc_codes_tt, dc_codes) | at most 1 LSB | 0 LSB at every corner | extracted array | tt, slow, fast | adc_dc, `make corners` |
| codes 127 and 128 after full scale of the other sign (mid_codes, mid_codes_low_supply) | 0 LSB | 0 LSB at every corner and at 0.75 V | extracted array | tt, slow, fast; 0.75 V at each | adc_mid, `make corners` |
| start to end of conversion (eoc_clocks) | at most 9 clocks | 9 clocks | extracted array | tt, slow, fast | adc_dc, `make corners` |
| analog, reference and level-shifter power at 50 kS/s (power) | at most 250 nW | 126.6 nW, of which level shifter 20.6 nW | extracted array | tt | adc_dc, `make corners` |
| drive of sampling switches, comparator clock and plate drivers from vdig (drive_nw) | none | 60.8 nW (tt), 46.8 nW (slow), 83.3 nW (fast) | extracted array | tt, slow, fast | adc_dc, `make corners` |
| lowest top plate and LSB node (t_min_mv, x_min_mv) | none | -316 and -17 mV (tt), -374 and -13 mV (slow), -281 and -26 mV (fast) | extracted array | tt, slow, fast | adc_dc, `make corners` |
| MSB step settled to 0.25 LSB (dac_settle) | at most 1100 ns | 228.1 ns | extracted array | slow | dac_step, `make corners` |
| worst DNL from bit weights at most 0.5 LSB (dnl_mismatch) | share at least 0.95 of 40 | 40 of 40; worst DNL 0.095 to 0.124 LSB | extracted array | tt, 40 mismatch runs | dac_weights, `make mc` |
| worst DNL at the planned MIM mismatch of 2.8 %/sqrt(area), a what-if | none | 0.265 LSB, 40 of 40 within 0.5 LSB | extracted array, nominal weights | tt | measure/dnl_whatif.py, `make mc` |
| gain error from bit weights | none | +0.011 LSB (tt), +0.055 LSB (slow), -0.043 LSB (fast) | extracted array | tt, slow, fast | dac_weights, `make corners` |
| worst bit weight against 64 to 1 (dac_ratios) | at most 0.1 LSB | 0.045 to 0.057 LSB | extracted array alone | tt, slow, fast | dac_caps, `make layout` |
| DAC array DRC (Magic and KLayout) and LVS (netgen) | clean | no violation; 24 devices and 10 ports match | layout | none | `make layout` |
| DAC array area | none | 124.60 by 104.65 µm, 13,039 µm² a side, 26,079 µm² for both sides | layout | none | `make layout` |
| top-plate droop difference between input levels over one conversion (hold_droop) | at most 0.1 LSB | 0.0021 LSB; 0.007 fC through the t switch while t is below ground | extracted array | fast | hold_droop, `make corners` |
| comparator decision at dec for 0.1 LSB (decision_time) | at most 740 ns | 69.7 ns (tt), 651.5 ns (slow), 21.3 ns (fast) | schematic | tt, slow, fast | comp_offset, `make corners` |
| comparator trip point after earlier decisions (decision_memory) | at most 0.1 LSB | 0.0004 LSB (tt, fast), 0.0013 LSB (slow) | schematic | tt, slow, fast | comp_memory, `make corners` |
| comparator offset shift below 0.5 LSB (offset_shift) | share at least 0.95 of 40 | 40 of 40; shift sigma 0.26 mV | schematic | slow, 40 mismatch runs | comp_offset, `make mc` |
| untrimmed comparator offset sigma (offset_sigma, stretch) | at most 8 mV | 7.78 mV (slow), 7.60 mV (tt), 7.44 mV (fast) | schematic | 40 mismatch runs at each | comp_offset, `make mc` (slow), `signoff sim --samples 40` (tt, fast) |
| comparator noise at 70 C, estimate from .noise (comp_noise) | at most 0.25 LSB rms | 0.068 LSB rms (worst, fast) | schematic | tt, slow, fast at 70 C | comp_noise, `make corners` |
| SAR logic self-checking bench (logic_bench) | 0 failures | 0 | RTL | none | logic_tb |
| outputs unknown after reset (logic_reset) | 0 outputs | 0 | RTL | none | logic_reset |
| model ENOB (enob_tt, stretch) | at least 7.7 bits | 7.889 bits | model, from block runs on the extracted array | tt | model_sine, `make model` |
| model ENOB of 7.3 bits or more (enob_mismatch) | share at least 0.525 of 40 | 40 of 40; ENOB 7.842 to 7.898 bits, median 7.874 | model, from block runs on the extracted array | slow, 70 C, 40 mismatch runs | model_sine, `signoff sim --samples 40` |
| model against transistors on 16 DC codes (model_agreement) | at most 1 LSB | 0 LSB at every corner | model against transistors with the extracted array | tt, slow, fast | model_dc, `signoff sim` |
| routed logic slack and violations, 5 % derate (logic_setup_slack, logic_hold_slack, logic_route) | at least 0 ns; 0 | 9.652 ns setup (slow), 0.294 ns hold (fast), 0 violations | routed logic | ss 100 C 1.60 V and ff -40 C 1.95 V cells | logic_flow, `make logic-flow` |

The crossings of the specification's ranges (slow and cold, fast and hot at
0.75 V, devices against passives, and the two supplies crossed) are tabled in
doc/corners.rst from `make crossings`: every row is met at each of them.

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
| `make tt` | whole converter on transistors at typical, 16 DC inputs, codes against ideal |
| `make corners` | every analog testbench at typical, slow and fast |
| `make mc` | the fixed-seed mismatch runs (DNL at typical, comparator offset and its shift at typical, slow and fast, the last also at 0.75 V), then a what-if of the worst DNL over 40 draws at the planned MIM mismatch of 2.8 % over the square root of the area, then `make sweep` |
| `make sweep` | the mid-scale sweep on transistors (37 inputs from -4.5 to +4.5 LSB in quarter-LSB steps) at fast and at fast with 0.75 V, nominal and three mismatch draws each, codes and widths written to build/sweep/records.txt |
| `make layout` | draws every analog block (build/layout/*.gds), signs each off with its own configuration (`signoff run signoff/BLOCK.toml`: DRC, LVS, extraction, the block's own row and, for the array and the comparator, a planted layout fault), reruns dac_weights at tt and dac_step at slow on the extracted core, and prints each block's area and their sum |
| `make crossings` | each block's shortest testbench at the corner crossings of `crossings/crossings.toml`, tabled from signoff's own lines (`BENCH=` and `CROSSING=` narrow it) |
| `make model` | real-number model at typical and at slow 70 C, then a long spectrum, a ramp's DNL and INL and an ENOB what-if at the planned MIM mismatch, written to build/model/records.txt |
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

A clean clone's CI run of 2026-12-25 (`.ci/run`, empty HOME, 8 cores) ended
in `SIGNOFF PASS` for both configurations, signoff/dac_array.toml and
signoff/khusar.toml, with all four planted faults of khusar caught and the
one of dac_array caught. It took 18 min 32 s of wall time and 73 min of CPU,
most of it model_sine's 41 runs and their rerun under the planted DAC wiring
fault. CI prints each bench's count of decks run and their time.

## 4 Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | faults found in the plan, their fixes and the runs that cover them |
| doc/design_notes.rst | design failures met on the way, with cause and fix |
| doc/logic.rst | SAR state machine, ports, timing and implementation |
| doc/model.rst | real-number model, its parameters, benches and results |
| doc/corners.rst | crossings, corners and mismatch runs with their results |
| doc/datasheet.rst | datasheet: pins, operating conditions, characteristics over the corners, timing, power, area |
