// =============================================================================
// sar_logic_reset_tb.sv  --  unknown outputs of the SAR logic after reset
// =============================================================================
`timescale 1ns / 1ps

module sar_logic_reset_tb;

  // ---------------------------------------------------------------------------
  // Test settings
  // ---------------------------------------------------------------------------
  localparam real HALF_PERIOD     = 1.0e9 / 450.0e3 / 2.0;   // ns
  localparam int  RESET_CYCLES    = 4;
  localparam int  RUN_CYCLES      = 40;
  localparam int  OUTPUT_BITS     = 25;
  localparam int  EXPECTED_CHECKS = 2 + 2 * RESET_CYCLES + 2 * RUN_CYCLES;

  // ---------------------------------------------------------------------------
  // Signals
  // ---------------------------------------------------------------------------
  logic       clk   = 1'bx;
  logic       rst_n = 1'bx;
  logic       start = 1'bx;
  logic       dec   = 1'bx;
  logic       sample;
  logic       cmp_clk;
  logic [6:0] dac_p;
  logic [6:0] dac_n;
  logic [7:0] data;
  logic       eoc;

  sar_logic dut (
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
  // Unknown output count
  // ---------------------------------------------------------------------------
  // An output bit counts once, however often it is seen unknown.
  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] ever_unknown = '0;
  int                     checks = 0;

  assign outputs = {sample, cmp_clk, dac_p, dac_n, data, eoc};

  task automatic check_outputs(input string phase);
    for (int i = 0; i < OUTPUT_BITS; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        if (!ever_unknown[i])
          $display("unknown output bit %0d (%b) %s at %0.3f us",
                   i, outputs[i], phase, $realtime / 1000.0);
        ever_unknown[i] = 1'b1;
      end
    end
    checks++;
  endtask

  function automatic int count_unknown();
    int count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      count += ever_unknown[i];
    return count;
  endfunction

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  integer seed = 7;

  task automatic clock_cycle(input string phase, input bit randomize);
    #(HALF_PERIOD / 2.0) clk = 1'b1;
    #(10.0) check_outputs({phase, ", clock high"});
    #(HALF_PERIOD - 10.0) clk = 1'b0;
    if (randomize) begin
      start = $random(seed);
      dec   = $random(seed);
    end
    #(10.0) check_outputs({phase, ", clock low"});
    #(HALF_PERIOD / 2.0 - 10.0);
  endtask

  initial begin
    // reset with every input unknown
    #(HALF_PERIOD) rst_n = 1'b0;
    #(10.0) check_outputs("in reset, inputs unknown");
    clk = 1'b0;
    #(10.0) check_outputs("in reset, clock low");

    // clock runs in reset, start and dec unknown, then random
    for (int i = 0; i < RESET_CYCLES; i++)
      clock_cycle("in reset", i >= RESET_CYCLES / 2);

    // release between edges and run with random inputs
    rst_n = 1'b1;
    for (int i = 0; i < RUN_CYCLES; i++)
      clock_cycle("after reset", 1'b1);

    if (checks != EXPECTED_CHECKS)
      $fatal(1, "reset test made %0d checks, expected %0d", checks, EXPECTED_CHECKS);
    $display("unknown_outputs = %0d", count_unknown());
    $finish(0);
  end

endmodule
