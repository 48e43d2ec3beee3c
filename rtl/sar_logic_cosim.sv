// =============================================================================
// sar_logic_cosim.sv  --  SAR logic packed for ngspice d_cosim
// =============================================================================
`timescale 1ns / 1ps

// vlnggen does not keep the port order, so the logic is reached through one
// input and one output vector. d_cosim maps the first pin of each list in the
// instance to the most significant bit:
//   [clk rst_n start dec]
//   [sample cmp_clk dac_p6 .. dac_p0 dac_n6 .. dac_n0 data7 .. data0 eoc]
module sar_logic_cosim (
  input  logic [3:0]  pins_in,
  output logic [24:0] pins_out
);

  logic       sample;
  logic       cmp_clk;
  logic [6:0] dac_p;
  logic [6:0] dac_n;
  logic [7:0] data;
  logic       eoc;

  sar_logic core (
    .clk     (pins_in[3]),
    .rst_n   (pins_in[2]),
    .start   (pins_in[1]),
    .dec     (pins_in[0]),
    .sample  (sample),
    .cmp_clk (cmp_clk),
    .dac_p   (dac_p),
    .dac_n   (dac_n),
    .data    (data),
    .eoc     (eoc)
  );

  assign pins_out = {sample, cmp_clk, dac_p, dac_n, data, eoc};

endmodule
