// =============================================================================
// sar_logic.sv  --  SAR state machine of the Khusar ADC
// =============================================================================
`timescale 1ns / 1ps

module sar_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       dec,
  output logic       sample,
  output logic       cmp_clk,
  output logic [6:0] dac_p,
  output logic [6:0] dac_n,
  output logic [7:0] data,
  output logic       eoc
);

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------
  // busy is set from edge 0 to edge 9, and step holds the number of the last
  // edge of the conversion.
  logic       busy;
  logic [3:0] step;
  logic       cmp_enable;
  logic [7:1] decision;
  logic [7:1] decided;

  logic last_edge;
  logic begin_conversion;

  assign last_edge        = busy && (step == 4'd8);
  assign begin_conversion = start && (!busy || last_edge);

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy       <= 1'b0;
      step       <= 4'd0;
      sample     <= 1'b0;
      cmp_enable <= 1'b0;
      eoc        <= 1'b0;
    end else begin
      eoc <= last_edge;

      if (begin_conversion) begin
        busy       <= 1'b1;
        step       <= 4'd0;
        sample     <= 1'b1;
        cmp_enable <= 1'b0;
      end else if (last_edge || !busy) begin
        busy       <= 1'b0;
        step       <= 4'd0;
        sample     <= 1'b0;
        cmp_enable <= 1'b0;
      end else begin
        step       <= step + 4'd1;
        sample     <= 1'b0;
        cmp_enable <= 1'b1;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Decision capture
  // ---------------------------------------------------------------------------
  // A late comparator decision can move dec inside the setup window, and
  // separate flops for the result bit, dac_p and dac_n could then resolve
  // differently and pull both plates or neither (a 64 LSB error). Each bit is
  // therefore sampled by exactly one flop, decision[i], and the result bit and
  // both plate controls are derived from its output, so exactly one side falls
  // whatever value it resolves to.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      decision <= '0;
      decided  <= '0;
    end else if (begin_conversion) begin
      decision <= '0;
      decided  <= '0;
    end else if (busy) begin
      for (int i = 1; i <= 7; i++) begin
        if (step == 4'(8 - i)) begin
          decision[i] <= dec;
          decided[i]  <= 1'b1;
        end
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Plate controls
  // ---------------------------------------------------------------------------
  // Plate j is set by bit j+1: the 64-unit plate falls after b7, the 1-unit
  // plate after b1, and always on the side that was higher.
  assign dac_p = decided &  decision;
  assign dac_n = decided & ~decision;

  // ---------------------------------------------------------------------------
  // Result
  // ---------------------------------------------------------------------------
  // b0 drives no plate, so its one flop is data[0].
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      data <= '0;
    else if (last_edge)
      data <= {decision, dec};
  end

  // ---------------------------------------------------------------------------
  // Comparator clock
  // ---------------------------------------------------------------------------
  // cmp_enable only changes a clock-to-output delay after a rising edge, when
  // the inverted clock is already low, so the gated clock cannot glitch.
  assign cmp_clk = cmp_enable & ~clk;

endmodule
