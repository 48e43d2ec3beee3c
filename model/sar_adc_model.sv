// =============================================================================
// sar_adc_model.sv  --  real-number model of the Khusar converter
// =============================================================================
`timescale 1ns / 1ps

module sar_adc_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  real        vinp,
  input  real        vinn,
  output logic [7:0] data,
  output logic       eoc
);

  // ---------------------------------------------------------------------------
  // Block figures
  // ---------------------------------------------------------------------------
  // The testbench loads these from the block runs before the clock starts.
  // Weights are the fall of a top plate when that plate is pulled down, in V.
  // The trip point is the differential top-plate voltage at which dec turns,
  // given at the common mode of each decision. The rms input noise is given
  // at two common modes and taken as linear in between. Droop is the move of
  // a top plate over hold_time, given against the level sampled on it.
  localparam int  TRIP_POINTS    = 8;
  localparam int  DROOP_POINTS   = 8;
  localparam real DECISION_DELAY = 100.0;

  real    weight_p [0:6];
  real    weight_n [0:6];
  real    trip_cm    [0:TRIP_POINTS-1];
  real    trip_level [0:TRIP_POINTS-1];
  real    cm_high;
  real    cm_low;
  real    noise_high;
  real    noise_low;
  real    droop_level [0:DROOP_POINTS-1];
  real    droop_move  [0:DROOP_POINTS-1];
  real    hold_time;
  integer noise_seed;

  // ---------------------------------------------------------------------------
  // Product SAR logic
  // ---------------------------------------------------------------------------
  logic       sample;
  logic       cmp_clk;
  logic       dec;
  logic [6:0] dac_p;
  logic [6:0] dac_n;

  sar_logic sequencer (
    .clk     (clk),
    .rst_n   (rst_n),
    .start   (start),
    .dec     (dec),
    .sample  (sample),
    .cmp_clk (cmp_clk),
    .dac_p   (dac_p),
    .dac_n   (dac_n),
    .data    (data),
    .eoc     (eoc)
  );

  // ---------------------------------------------------------------------------
  // Droop against the sampled level
  // ---------------------------------------------------------------------------
  // Piecewise linear through the points, which the testbench loads in
  // ascending level, and held flat beyond the end points.
  function automatic real droop_at(input real level);
    real share;
    if (level <= droop_level[0])
      return droop_move[0];
    for (int point = 1; point < DROOP_POINTS; point++)
      if (level <= droop_level[point]) begin
        share = (level - droop_level[point-1]) / (droop_level[point] - droop_level[point-1]);
        return droop_move[point-1] + share * (droop_move[point] - droop_move[point-1]);
      end
    return droop_move[DROOP_POINTS-1];
  endfunction

  // ---------------------------------------------------------------------------
  // Trip point against the common mode
  // ---------------------------------------------------------------------------
  // Piecewise linear through the points, which the testbench loads in
  // ascending common mode, and held flat beyond the end points.
  function automatic real trip_at(input real common_mode);
    real share;
    if (common_mode <= trip_cm[0])
      return trip_level[0];
    for (int point = 1; point < TRIP_POINTS; point++)
      if (common_mode <= trip_cm[point]) begin
        share = (common_mode - trip_cm[point-1]) / (trip_cm[point] - trip_cm[point-1]);
        return trip_level[point-1] + share * (trip_level[point] - trip_level[point-1]);
      end
    return trip_level[TRIP_POINTS-1];
  endfunction

  // ---------------------------------------------------------------------------
  // Top-plate sampling
  // ---------------------------------------------------------------------------
  real held_p;
  real held_n;
  real droop_p;
  real droop_n;
  real hold_start;

  always @(negedge sample) begin
    held_p     = vinp;
    held_n     = vinn;
    droop_p    = droop_at(held_p);
    droop_n    = droop_at(held_n);
    hold_start = $realtime;
  end

  function automatic real hold_share();
    real elapsed = $realtime - hold_start;
    return elapsed < hold_time ? elapsed / hold_time : 1.0;
  endfunction

  // ---------------------------------------------------------------------------
  // Charge redistribution
  // ---------------------------------------------------------------------------
  // t = held + droop - sum of the weights of the fallen plates
  function automatic real top_p();
    real level;
    if (sample)
      return vinp;
    level = held_p + droop_p * hold_share();
    for (int plate = 0; plate < 7; plate++)
      if (dac_p[plate])
        level -= weight_p[plate];
    return level;
  endfunction

  function automatic real top_n();
    real level;
    if (sample)
      return vinn;
    level = held_n + droop_n * hold_share();
    for (int plate = 0; plate < 7; plate++)
      if (dac_n[plate])
        level -= weight_n[plate];
    return level;
  endfunction

  // ---------------------------------------------------------------------------
  // Comparator
  // ---------------------------------------------------------------------------
  // dec = 1 when tp - tn + noise lies above the trip point at the common
  // mode (tp + tn) / 2. The level shifter holds dec through the reset, so it
  // changes only at a decision.
  real top_plate_p;
  real top_plate_n;
  real common_mode;
  real trip;
  real noise_share;
  real noise_rms;
  real noise;

  function automatic real gaussian();
    return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  endfunction

  always @(negedge rst_n)
    dec <= 1'b0;

  always @(posedge cmp_clk) begin
    top_plate_p = top_p();
    top_plate_n = top_n();
    common_mode = (top_plate_p + top_plate_n) / 2.0;
    trip        = trip_at(common_mode);
    noise_share = (common_mode - cm_low) / (cm_high - cm_low);
    noise_rms   = noise_low + noise_share * (noise_high - noise_low);
    noise       = noise_rms * gaussian();
    dec <= #(DECISION_DELAY) (top_plate_p - top_plate_n + noise > trip);
  end

endmodule
