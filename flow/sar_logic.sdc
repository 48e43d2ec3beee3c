# =============================================================================
# sar_logic.sdc  --  timing constraints of the SAR logic
# =============================================================================
# Times in ns, loads in pF.

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------
set period [expr {1.0e3 / 0.45}]

create_clock -name clk -period $period [get_ports clk]

# cmp_clk is the inverted clock gated by cmp_enable, so it rises at the
# falling edge of clk. It is -combinational so that its latency is traced
# through the gate's clock input and never through the enable register.
create_generated_clock -name cmp_clk -source [get_ports clk] -divide_by 1 \
    -invert -combinational [get_ports cmp_clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# -----------------------------------------------------------------------------
# Drive and load
# -----------------------------------------------------------------------------
set analog_outputs [get_ports {sample dac_p[*] dac_n[*]}]
set digital_inputs [get_ports {rst_n start}]
set digital_outputs [get_ports {data[*] eoc}]

# dec comes from the level shifter's own output inverter, about an inv_1.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports dec]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $digital_inputs

# The analog outputs drive one kit buf_2 (1.7 fF) through a short wire.
set_load 0.005 $analog_outputs
set_load 0.005 [get_ports cmp_clk]
set_load 0.020 $digital_outputs

# -----------------------------------------------------------------------------
# Analog interface
# -----------------------------------------------------------------------------
# dec: the decision_time row allows 740 ns from cmp_clk to dec at slow
set_input_delay -clock cmp_clk -max 740.0 [get_ports dec]
# dec: no decision is faster than the 21.3 ns measured at fast
set_input_delay -clock cmp_clk -min 20.0 [get_ports dec]

# plates and sample: dac_settle allows 1100 ns of the 1111 ns half cycle
set_output_delay -clock cmp_clk -max 1100.0 $analog_outputs
# plates and sample: no hold is needed by the drivers or switches
set_output_delay -clock cmp_clk -min 0.0 $analog_outputs

# -----------------------------------------------------------------------------
# Digital interface
# -----------------------------------------------------------------------------
# start and rst_n: launched by the host at either edge of clk
set_input_delay -clock clk -max [expr {$period / 2}] $digital_inputs
# start and rst_n: a host register on the same edge, with no delay credited
set_input_delay -clock clk -min 0.0 $digital_inputs

# data and eoc: read by the host half a period after the edge
set_output_delay -clock clk -max [expr {$period / 2}] $digital_outputs
# data and eoc: a host register on the next edge, with no hold credited
set_output_delay -clock clk -min 0.0 $digital_outputs

# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
