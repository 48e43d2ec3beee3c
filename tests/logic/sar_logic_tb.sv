// =============================================================================
// sar_logic_tb.sv  --  self-checking testbench of the SAR logic
// =============================================================================
`timescale 1ns / 1ps

module sar_logic_tb;

  // ---------------------------------------------------------------------------
  // Bench settings
  // ---------------------------------------------------------------------------
  localparam real PERIOD         = 1.0e9 / 450.0e3;   // ns
  localparam real VREF           = 0.70;
  localparam real LSB            = 2.0 * VREF / 256.0;
  localparam real COMMON_MODE    = 0.35;
  localparam real CHECK_DELAY    = 20.0;              // ns after each clock edge
  localparam int  RANDOM_COUNT   = 300;
  localparam int  STREAM_COUNT   = 40;
  localparam int  MAX_CYCLES     = 12000;
  localparam int  MAX_REPORTS    = 25;

  // ---------------------------------------------------------------------------
  // Signals
  // ---------------------------------------------------------------------------
  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  real        vinp  = COMMON_MODE;
  real        vinn  = COMMON_MODE;
  logic       dec;
  logic       sample;
  logic       cmp_clk;
  logic [6:0] dac_p;
  logic [6:0] dac_n;
  logic [7:0] data;
  logic       eoc;

  // The product logic runs inside the real-number model of the converter,
  // whose comparator decides from its own top plates.
  sar_adc_model model (
    .clk   (clk),
    .rst_n (rst_n),
    .start (start),
    .vinp  (vinp),
    .vinn  (vinn),
    .data  (data),
    .eoc   (eoc)
  );

  assign dec     = model.dec;
  assign sample  = model.sample;
  assign cmp_clk = model.cmp_clk;
  assign dac_p   = model.dac_p;
  assign dac_n   = model.dac_n;

  // ---------------------------------------------------------------------------
  // Failure log
  // ---------------------------------------------------------------------------
  int failures = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= MAX_REPORTS)
      $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
  endtask

  // ---------------------------------------------------------------------------
  // Clock with a cycle limit
  // ---------------------------------------------------------------------------
  int cycles = 0;

  always begin
    #(PERIOD / 2.0) clk = 1'b1;
    #(PERIOD / 2.0) clk = 1'b0;
    cycles++;
    if (cycles > MAX_CYCLES)
      $fatal(1, "testbench did not finish within %0d cycles", MAX_CYCLES);
  end

  // ---------------------------------------------------------------------------
  // Random numbers
  // ---------------------------------------------------------------------------
  // xorshift32 with a fixed seed, so every simulator draws the same inputs
  logic [31:0] random_state = 32'h1d2c_3b4a;

  function automatic logic [31:0] next_random();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state;
  endfunction

  function automatic real random_unit();
    return real'(next_random() >> 8) / 16777216.0;
  endfunction

  // ---------------------------------------------------------------------------
  // Model figures
  // ---------------------------------------------------------------------------
  // Binary weights, no offset, noise or droop, so that the ideal code is the
  // expected one. Set before the first clock edge.
  initial begin
    for (int plate = 0; plate < 7; plate++) begin
      model.weight_p[plate] = VREF * real'(1 << plate) / 128.0;
      model.weight_n[plate] = VREF * real'(1 << plate) / 128.0;
    end
    model.cm_high    = COMMON_MODE;
    model.cm_low     = 0.0;
    for (int point = 0; point < model.TRIP_POINTS; point++) begin
      model.trip_cm[point]    = COMMON_MODE * real'(point) / real'(model.TRIP_POINTS - 1);
      model.trip_level[point] = 0.0;
    end
    model.noise_high = 0.0;
    model.noise_low  = 0.0;
    model.hold_time  = PERIOD;
    model.noise_seed = 1;
    for (int point = 0; point < model.DROOP_POINTS; point++) begin
      model.droop_level[point] = VREF * real'(point) / real'(model.DROOP_POINTS - 1);
      model.droop_move[point]  = 0.0;
    end
  end

  // ---------------------------------------------------------------------------
  // Reference decisions
  // ---------------------------------------------------------------------------
  // Both top plates hold the sampled input, and each fallen plate of weight
  // 2^j pulls its top plate down by VREF * 2^j / 128. The plate checks expect
  // the side that this reference finds higher to fall.
  real held_p         = COMMON_MODE;
  real held_n         = COMMON_MODE;
  int  expected_code  = 0;
  bit  model_decision = 1'b0;

  function automatic real top_p();
    return held_p - VREF * real'(dac_p) / 128.0;
  endfunction

  function automatic real top_n();
    return held_n - VREF * real'(dac_n) / 128.0;
  endfunction

  function automatic int ideal_code(input real vin);
    int code;
    code = int'($floor(vin / LSB + 128.0));
    if (code < 0)
      code = 0;
    if (code > 255)
      code = 255;
    return code;
  endfunction

  always @(negedge sample) begin
    held_p        = vinp;
    held_n        = vinn;
    expected_code = ideal_code(held_p - held_n);
  end

  always @(posedge cmp_clk)
    model_decision = top_p() > top_n();

  // ---------------------------------------------------------------------------
  // Reference sequencer
  // ---------------------------------------------------------------------------
  // ref_edge is the number of the rising edge just taken in a conversion.
  bit ref_busy          = 1'b0;
  int ref_edge          = 0;
  bit ref_eoc           = 1'b0;
  int conversions_ended = 0;
  int eoc_seen          = 0;

  always @(negedge rst_n) begin
    ref_busy = 1'b0;
    ref_edge = 0;
    ref_eoc  = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Checks after each rising edge
  // ---------------------------------------------------------------------------
  logic [6:0] last_p    = '0;
  logic [6:0] last_n    = '0;
  logic [7:0] last_data = '0;

  always @(posedge clk) begin
    bit restored;

    restored = 1'b0;
    ref_eoc  = 1'b0;
    if (rst_n) begin
      if (ref_busy)
        ref_edge++;
      if (ref_busy && ref_edge == 9) begin
        ref_busy = 1'b0;
        ref_eoc  = 1'b1;
        conversions_ended++;
      end
      if (start && !ref_busy) begin
        ref_busy = 1'b1;
        ref_edge = 0;
        restored = 1'b1;
      end
    end

    #(CHECK_DELAY);
    check_rising(restored);
    last_p    = dac_p;
    last_n    = dac_n;
    last_data = data;
  end

  task automatic check_rising(input bit restored);
    logic [6:0] fell_p;
    logic [6:0] fell_n;
    logic [6:0] rose;
    int         plate;

    if (!rst_n) begin
      check_idle("in reset");
      return;
    end

    // sequencing outputs
    if (sample !== (ref_busy && ref_edge == 0))
      fail($sformatf("sample = %b at edge %0d", sample, ref_edge));
    if (cmp_clk !== 1'b0)
      fail("cmp_clk high in the high half of the clock");
    if (eoc !== ref_eoc)
      fail($sformatf("eoc = %b, expected %b", eoc, ref_eoc));
    if (eoc === 1'b1)
      eoc_seen++;

    // result
    if (ref_eoc) begin
      if (data !== 8'(expected_code))
        fail($sformatf("data = %0d for VIN = %0.4f V, expected %0d",
                       data, held_p - held_n, expected_code));
    end else if (data !== last_data) begin
      fail($sformatf("data changed to %0d without eoc", data));
    end

    // plates
    if (restored) begin
      if (dac_p !== '0 || dac_n !== '0)
        fail($sformatf("plates not restored at edge 0 (p %b, n %b)", dac_p, dac_n));
      return;
    end

    fell_p = dac_p & ~last_p;
    fell_n = dac_n & ~last_n;
    rose   = (last_p & ~dac_p) | (last_n & ~dac_n);

    if (rose !== '0)
      fail($sformatf("plate rose during a conversion (p %b, n %b)", dac_p, dac_n));

    if (ref_busy && ref_edge >= 2 && ref_edge <= 8) begin
      plate = 8 - ref_edge;
      if (model_decision) begin
        if (fell_p !== 7'(1 << plate) || fell_n !== '0)
          fail($sformatf("edge %0d: P plate %0d must fall alone (fell p %b, n %b)",
                         ref_edge, plate, fell_p, fell_n));
      end else begin
        if (fell_n !== 7'(1 << plate) || fell_p !== '0)
          fail($sformatf("edge %0d: N plate %0d must fall alone (fell p %b, n %b)",
                         ref_edge, plate, fell_p, fell_n));
      end
      if ((dac_p & dac_n) !== '0)
        fail($sformatf("both plates %b pulled", dac_p & dac_n));
    end else if (fell_p !== '0 || fell_n !== '0) begin
      fail($sformatf("plate fell at edge %0d outside a decision", ref_edge));
    end
  endtask

  // ---------------------------------------------------------------------------
  // Checks after each falling edge
  // ---------------------------------------------------------------------------
  always @(negedge clk) begin
    #(CHECK_DELAY);
    if (!rst_n) begin
      check_idle("in reset");
    end else begin
      if (cmp_clk !== (ref_busy && ref_edge >= 1 && ref_edge <= 8))
        fail($sformatf("cmp_clk = %b in the low half of cycle %0d", cmp_clk, ref_edge));
      if (dac_p !== last_p || dac_n !== last_n)
        fail("plates changed on a falling clock edge");
      if (sample !== (ref_busy && ref_edge == 0))
        fail($sformatf("sample = %b in the low half of cycle %0d", sample, ref_edge));
    end
  end

  task automatic check_idle(input string where);
    if (sample !== 1'b0 || cmp_clk !== 1'b0 || eoc !== 1'b0)
      fail($sformatf("control outputs active %s", where));
    if (dac_p !== '0 || dac_n !== '0)
      fail($sformatf("plates pulled %s", where));
    if (data !== '0)
      fail($sformatf("data = %0d %s", data, where));
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  int planned = 0;

  task automatic set_input(input real vin);
    vinp = COMMON_MODE + vin / 2.0;
    vinn = COMMON_MODE - vin / 2.0;
  endtask

  function automatic real code_centre(input int code);
    return (real'(code) - 128.0 + 0.5) * LSB;
  endfunction

  // a random input kept at least 0.05 LSB from every code edge
  function automatic real random_input();
    int  code;
    real fraction;
    code     = int'(next_random() % 256);
    fraction = 0.05 + 0.9 * random_unit();
    return (real'(code) - 128.0 + fraction) * LSB;
  endfunction

  // one conversion, started by a single-cycle start
  task automatic convert(input real vin);
    @(negedge clk);
    set_input(vin);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    planned++;
    repeat (10) @(negedge clk);
  endtask

  // back-to-back conversions with start held high
  task automatic convert_stream(input int count);
    @(negedge clk);
    set_input(random_input());
    start = 1'b1;
    for (int i = 0; i < count; i++) begin
      @(negedge sample);
      #(PERIOD / 4.0);
      set_input(random_input());
      planned++;
    end
    @(negedge clk);
    start = 1'b0;
    repeat (10) @(negedge clk);
  endtask

  task automatic release_reset();
    @(negedge clk);
    #(PERIOD / 4.0) rst_n = 1'b1;
  endtask

  task automatic reset_at_cycle(input int cycle, input bit low_half);
    @(negedge clk);
    set_input(random_input());
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (cycle) @(posedge clk);
    if (low_half)
      @(negedge clk);
    #(PERIOD / 4.0) rst_n = 1'b0;
    #(1.0);
    check_idle("right after reset");
    repeat (2) @(posedge clk);
    release_reset();
  endtask

  initial begin
    int edge_codes [6] = '{0, 1, 127, 128, 254, 255};

    // out of reset
    repeat (3) @(posedge clk);
    release_reset();
    repeat (2) @(posedge clk);

    // edge codes
    foreach (edge_codes[i])
      convert(code_centre(edge_codes[i]));

    // beyond full scale
    convert(-0.75);
    convert(0.75);

    // start pulse inside a conversion is ignored
    @(negedge clk);
    set_input(code_centre(77));
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    planned++;
    repeat (4) @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (8) @(negedge clk);

    // random inputs
    for (int i = 0; i < RANDOM_COUNT; i++)
      convert(random_input());

    // back to back
    convert_stream(STREAM_COUNT);

    // reset in mid-conversion, comparator idle and evaluating
    reset_at_cycle(4, 1'b0);
    reset_at_cycle(6, 1'b1);
    convert(code_centre(200));

    // reset during eoc of a back-to-back stream
    @(negedge clk);
    set_input(code_centre(40));
    start = 1'b1;
    repeat (10) @(posedge clk);
    #(PERIOD / 4.0) rst_n = 1'b0;
    start = 1'b0;
    #(1.0);
    check_idle("right after reset");
    planned++;
    repeat (2) @(posedge clk);
    release_reset();
    convert(code_centre(41));

    repeat (3) @(negedge clk);

    if (eoc_seen != planned)
      fail($sformatf("%0d conversions ended with eoc, %0d planned", eoc_seen, planned));
    if (conversions_ended != eoc_seen)
      fail($sformatf("reference ended %0d conversions, eoc seen %0d",
                     conversions_ended, eoc_seen));
    $display("checked %0d conversions", eoc_seen);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
