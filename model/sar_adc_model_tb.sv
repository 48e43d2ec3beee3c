// =============================================================================
// sar_adc_model_tb.sv  --  converts a sine or DC inputs on the model
// =============================================================================
`timescale 1ns / 1ps

module sar_adc_model_tb;

  // ---------------------------------------------------------------------------
  // Settings
  // ---------------------------------------------------------------------------
  // +parameters=FILE holds one "name value" pair a line, written by
  // model/model_bench.py. Every name of name_index must appear exactly once.
  // input lines list DC inputs in order in place of the sine, trip lines give
  // a common mode and its trip point, and droop lines give a level and its
  // droop. +codes=FILE receives one code a line.
  localparam int  MAX_INPUTS = 16384;
  localparam real CLOCK_HZ   = 450.0e3;
  localparam real PERIOD_NS  = 1.0e9 / CLOCK_HZ;
  localparam real PI         = 3.14159265358979323846;

  real    common_mode;
  real    amplitude;
  integer samples;
  integer cycles;
  real    inputs [0:MAX_INPUTS-1];
  integer input_count;

  string  parameter_file;
  string  codes_file;

  // ---------------------------------------------------------------------------
  // Converter
  // ---------------------------------------------------------------------------
  logic       clk;
  logic       rst_n;
  logic       start;
  real        vinp;
  real        vinn;
  logic [7:0] data;
  logic       eoc;

  sar_adc_model dut (
    .clk   (clk),
    .rst_n (rst_n),
    .start (start),
    .vinp  (vinp),
    .vinn  (vinn),
    .data  (data),
    .eoc   (eoc)
  );

  // ---------------------------------------------------------------------------
  // Parameter file
  // ---------------------------------------------------------------------------
  // Each scalar name has a number, so that a missing or repeated one is found.
  localparam int NAMES = 24;

  integer seen [0:NAMES-1];
  integer trip_count;
  integer droop_count;

  function automatic integer name_index(input string name);
    string digit;
    if (name == "common_mode")    return 0;
    if (name == "amplitude")      return 1;
    if (name == "samples")        return 2;
    if (name == "cycles")         return 3;
    if (name == "cm_high")        return 4;
    if (name == "cm_low")         return 5;
    if (name == "noise_high")     return 6;
    if (name == "noise_low")      return 7;
    if (name == "hold_time")      return 8;
    if (name == "noise_seed")     return 9;
    if (name.len() == 9 && name.substr(0, 7) == "weight_p") begin
      digit = name.substr(8, 8);
      if (digit >= "0" && digit <= "6")
        return 10 + digit.atoi();
    end
    if (name.len() == 9 && name.substr(0, 7) == "weight_n") begin
      digit = name.substr(8, 8);
      if (digit >= "0" && digit <= "6")
        return 17 + digit.atoi();
    end
    return -1;
  endfunction

  task automatic store(input integer index, input real value);
    case (index)
      0:       common_mode        = value;
      1:       amplitude          = value;
      2:       samples            = $rtoi(value);
      3:       cycles             = $rtoi(value);
      4:       dut.cm_high        = value;
      5:       dut.cm_low         = value;
      6:       dut.noise_high     = value;
      7:       dut.noise_low      = value;
      8:       dut.hold_time      = value;
      9:       dut.noise_seed     = $rtoi(value);
      default:
        if (index < 17)
          dut.weight_p[index - 10] = value;
        else
          dut.weight_n[index - 17] = value;
    endcase
  endtask

  task automatic read_parameters();
    integer handle;
    integer count;
    integer index;
    string  line;
    string  name;
    real    value;
    real    level;
    real    common;

    handle = $fopen(parameter_file, "r");
    if (handle == 0)
      $fatal(1, "model: cannot open %s", parameter_file);
    for (index = 0; index < NAMES; index++)
      seen[index] = 0;
    input_count = 0;
    trip_count  = 0;
    droop_count = 0;

    while ($fgets(line, handle)) begin
      if (line.len() == 0 || line == "\n")
        continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2)
        $fatal(1, "model: garbled line in %s: %s", parameter_file, line);

      if (name == "input") begin
        if (input_count >= MAX_INPUTS)
          $fatal(1, "model: more than %0d inputs", MAX_INPUTS);
        inputs[input_count] = value;
        input_count++;
      end else if (name == "trip") begin
        count = $sscanf(line, "%s %f %f", name, common, value);
        if (count != 3 || trip_count >= dut.TRIP_POINTS)
          $fatal(1, "model: garbled trip line in %s: %s", parameter_file, line);
        if (trip_count > 0 && !(common > dut.trip_cm[trip_count-1]))
          $fatal(1, "model: trip common modes do not ascend in %s", parameter_file);
        dut.trip_cm[trip_count]    = common;
        dut.trip_level[trip_count] = value;
        trip_count++;
      end else if (name == "droop") begin
        count = $sscanf(line, "%s %f %f", name, level, value);
        if (count != 3 || droop_count >= dut.DROOP_POINTS)
          $fatal(1, "model: garbled droop line in %s: %s", parameter_file, line);
        if (droop_count > 0 && !(level > dut.droop_level[droop_count-1]))
          $fatal(1, "model: droop levels do not ascend in %s", parameter_file);
        dut.droop_level[droop_count] = level;
        dut.droop_move[droop_count]  = value;
        droop_count++;
      end else begin
        index = name_index(name);
        if (index < 0)
          $fatal(1, "model: unknown name %s in %s", name, parameter_file);
        if (seen[index] > 0)
          $fatal(1, "model: %s given twice in %s", name, parameter_file);
        seen[index] = 1;
        store(index, value);
      end
    end
    $fclose(handle);

    for (index = 0; index < NAMES; index++)
      if (seen[index] == 0)
        $fatal(1, "model: parameter number %0d missing in %s", index, parameter_file);
    if (trip_count != dut.TRIP_POINTS)
      $fatal(1, "model: %0d trip lines in %s, %0d expected", trip_count, parameter_file,
             dut.TRIP_POINTS);
    if (droop_count != dut.DROOP_POINTS)
      $fatal(1, "model: %0d droop lines in %s, %0d expected", droop_count, parameter_file,
             dut.DROOP_POINTS);
    if (input_count == 0 && (samples < 1 || cycles < 1))
      $fatal(1, "model: no DC inputs and no usable sine in %s", parameter_file);
    if (!(dut.cm_high > dut.cm_low) || !(dut.hold_time > 0))
      $fatal(1, "model: common modes or hold time out of order in %s", parameter_file);
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  // The input of conversion n is applied as sampling begins and held until
  // the next, so the model holds exactly sample n of the sine.
  function automatic real differential(input integer conversion);
    if (input_count > 0)
      return inputs[conversion];
    return amplitude * $sin(2.0 * PI * cycles * conversion / samples);
  endfunction

  integer conversions;
  integer applied;

  always @(posedge dut.sample) begin
    if (applied < conversions) begin
      vinp = common_mode + differential(applied) / 2.0;
      vinn = common_mode - differential(applied) / 2.0;
    end
    applied++;
  end

  // ---------------------------------------------------------------------------
  // Clock, reset and start
  // ---------------------------------------------------------------------------
  initial clk = 1'b0;
  always #(PERIOD_NS / 2.0) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Codes
  // ---------------------------------------------------------------------------
  integer codes_handle;
  integer received;

  always @(negedge clk)
    if (eoc && received < conversions) begin
      $fdisplay(codes_handle, "%0d", data);
      received++;
    end

  // A conversion that never ends must fail rather than run on, so the clock
  // is counted against nine a conversion and a few for reset and start.
  integer clocks = 0;

  always @(posedge clk) begin
    clocks++;
    if (clocks > 9 * (conversions + 4))
      $fatal(1, "model: %0d of %0d codes after %0d clocks", received, conversions, clocks);
  end

  initial begin
    if (!$value$plusargs("parameters=%s", parameter_file))
      $fatal(1, "model: +parameters=FILE not given");
    if (!$value$plusargs("codes=%s", codes_file))
      $fatal(1, "model: +codes=FILE not given");
    read_parameters();
    conversions = input_count > 0 ? input_count : samples;

    codes_handle = $fopen(codes_file, "w");
    if (codes_handle == 0)
      $fatal(1, "model: cannot write %s", codes_file);

    applied  = 0;
    received = 0;
    vinp     = common_mode;
    vinn     = common_mode;
    rst_n    = 1'b0;
    start    = 1'b0;
    #(1.2 * PERIOD_NS) rst_n = 1'b1;
    #(0.9 * PERIOD_NS) start = 1'b1;

    wait (received == conversions);
    $fclose(codes_handle);
    $display("model: %0d conversions", received);
    $finish;
  end

endmodule
