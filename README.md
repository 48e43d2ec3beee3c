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

All figures are from the transistor schematic (no block is drawn yet, so
none comes from an extracted layout) and were made by the whole sign-off run
`signoff run signoff/khusar.toml` of 2026-12-24, except where the run column
names another. Rows not yet measured are listed in `signoff/pending` with the
reason.

| Figure | Limit | Result | View | Corner | Run |
|---|---|---|---|---|---|
| 16 DC codes, worst error (dc_codes_tt, dc_codes) | at most 1 LSB | 0 LSB at every corner | schematic | tt, slow, fast | adc_dc |
| start to end of conversion (eoc_clocks) | at most 9 clocks | 9 clocks | schematic | tt, slow, fast | adc_dc |
| analog and reference power at 50 kS/s (power) | at most 250 nW | 105 nW | schematic | tt | adc_dc |
| lowest LSB node voltage (x_min_mv) | none | -25.3 mV (tt), -21.3 mV (slow), -25.1 mV (fast) | schematic | tt, slow, fast | adc_dc |
| MSB step settled to 0.25 LSB (dac_settle) | at most 1100 ns, extracted array | 213 ns, schematic array only | schematic | slow | dac_step |
| worst DNL from bit weights at most 0.5 LSB (dnl_mismatch) | share at least 0.95 of 40 | 40 of 40; worst DNL 0.039 LSB | schematic | tt, 40 mismatch runs | dac_weights |
| gain error from bit weights | none | +0.013 LSB (tt), +0.031 LSB (slow), -0.010 LSB (fast) | schematic | tt, slow, fast | dac_weights, `make corners` |
| comparator offset shift below 0.5 LSB (offset_shift) | share at least 0.95 of 40 | 40 of 40; shift sigma 0.19 mV | schematic | slow, 40 mismatch runs | comp_offset |
| top-plate droop difference between input levels over one conversion (hold_droop) | at most 0.1 LSB | 0.0017 LSB; t dips to -268 mV, 0.010 fC through the t switch below ground | schematic | fast | `signoff sim`, hold_droop |
| comparator noise at 70 C, estimate from .noise (comp_noise) | at most 0.25 LSB rms | 0.061 LSB rms (worst, fast) | schematic | tt, slow, fast at 70 C | comp_noise |
| untrimmed comparator offset sigma (offset_sigma, stretch) | at most 8 mV | 7.70 mV | schematic | tt, 40 mismatch runs | comp_offset |
| SAR logic self-checking bench (logic_bench) | 0 failures | 0 | RTL | none | logic_tb |
| outputs unknown after reset (logic_reset) | 0 outputs | 0 | RTL | none | logic_reset |
| model ENOB (enob_mismatch, enob_tt), model against transistors (model_agreement) | 7.3 bits in 21 of 40 draws; 7.7 bits; 1 LSB | not measured: model not built | | | |
| routed logic slack and violations (logic_setup_slack, logic_hold_slack, logic_route) | at least 0 ns; 0 | not measured: flow not built | | | |

## 2 Getting started

The converter is simulated with ngspice 45 (d_cosim with Verilator 5), Icarus
Verilog, the SKY130 PDK under `$PDK_ROOT` and the sign-off command `signoff`,
all of which must be on the machine. On a fresh machine, the following two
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
| `make mc` | the fixed-seed mismatch runs (DNL at typical, comparator offset at slow), then a what-if of the worst DNL over 40 draws at the planned MIM mismatch of 2.8 % over the square root of the area |
| `make crossings` | each block's shortest testbench at the corner crossings of `crossings/crossings.toml`, tabled from signoff's own lines (`BENCH=` and `CROSSING=` narrow it) |
| `make test` | tests of the measurement code |
| `make logic` | SAR logic self-checking testbench and Icarus reset test, then the logic flow, which is not built yet and fails |
| `make signoff` | `signoff run signoff/khusar.toml`, the whole sign-off |

## 3 Sign-off

The project needs the `signoff` command, which runs every testbench at the
corners of the locked limits in `signoff/khusar.limits.toml` and judges each
figure. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that
ends in `SIGNOFF OPEN` has every failing item listed in `signoff/pending`,
which CI prints, with the reason it is still open.

## 4 Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | faults found in the plan, their fixes and the runs that cover them |
| doc/design_notes.rst | design failures met on the way, with cause and fix |
| doc/logic.rst | SAR state machine, ports and timing |
