// Self-checking testbench of fts_stim against the reference vectors and fts_dac_model.
`timescale 1ns / 1ps

module fts_logic_tb;

  localparam int SETTLE_CYCLES = 2 ** 14;
  localparam int MAX_BITS      = 1 << 16;
  localparam int LONG_CYCLES   = 40000;
  localparam int TRIM_CHANGE   = 20000;  // edge after which the trim pins move
  localparam int LEVEL_START   = 1024;
  localparam int LEVEL_CYCLES  = 16384;
  localparam real FULL_SCALE   = 0.75;

  logic               clk = 1'b0;
  logic               rst_n = 1'b1;
  logic [1:0]         mode;
  logic signed [15:0] dc_level;
  logic [15:0]        ramp_step;
  logic [23:0]        sine_step;
  logic [15:0]        sine_amplitude;
  logic [3:0]         pattern;
  logic [5:0]         trim;
  logic [15:0]        tap;
  logic               settle;
  logic [62:0]        trim_on;
  real                vout, vmean;

  fts_stim #(.SETTLE_CYCLES(SETTLE_CYCLES)) dut (.*);

  fts_dac_model model (
    .clk   (clk),
    .tap   (tap),
    .vout  (vout),
    .vmean (vmean)
  );

  always #5 clk = ~clk;

  // CHECK BOOKKEEPING
  int checks = 0;
  int failures = 0;

  task automatic check(input string name, input bit pass, input string detail);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // INTEGRATOR WIDTHS
  // Each next state's value must stay in the middle half of its pair's range,
  // where the modulator's wrap correction holds, so an overflow is seen in the
  // cycle it happens.
  int overflows;

  logic [28:0] x1_value, x2_value, x3_value;

  assign x1_value = dut.modulator.x1_next_sum + dut.modulator.x1_next_carry;
  assign x2_value = dut.modulator.x2_next_sum + dut.modulator.x2_next_carry;
  assign x3_value = dut.modulator.x3_next_sum + dut.modulator.x3_next_carry;

  always @(posedge clk) if (rst_n) begin
    if (x1_value[28] != x1_value[27]) overflows++;
    if (x2_value[28] != x2_value[27]) overflows++;
    if (x3_value[28] != x3_value[27]) overflows++;
  end

  // RUN CONTROL
  task automatic start(input logic [1:0] run_mode, input int level, input int ramp, input int sine,
                       input int amplitude, input int bits);
    mode           = run_mode;
    dc_level       = 16'(level);
    ramp_step      = 16'(ramp);
    sine_step      = 24'(sine);
    sine_amplitude = 16'(amplitude);
    pattern        = 4'(bits);
    trim           = 6'd31;
    rst_n          = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n     = 1'b1;
    overflows = 0;
  endtask

  // Values after the next rising edge.
  task automatic next_edge();
    @(posedge clk);
    #1;
  endtask

  // VECTOR RUNS
  logic  expected[MAX_BITS];
  string vector_path, expected_path, name;
  int    handle, items, case_count;
  int    case_mode, level, ramp, sine, amplitude, bits, cycles, offset, total_bits;
  int    mismatches, first_mismatch;

  task automatic vector_runs();
    handle = $fopen(vector_path, "r");
    if (handle == 0) $fatal(1, "cannot open %s", vector_path);
    $readmemb(expected_path, expected, 0, total_bits - 1);
    case_count = 0;
    forever begin
      items = $fscanf(handle, "%s %d %d %d %d %d %d %d %d\n", name, case_mode, level, ramp, sine, amplitude, bits,
                      cycles, offset);
      if (items <= 0) break;
      if (items != 9 || offset + cycles > total_bits) $fatal(1, "%s: garbled case line", vector_path);
      case_count++;

      start(2'(case_mode), level, ramp, sine, amplitude, bits);
      mismatches = 0;
      first_mismatch = -1;
      for (int n = 0; n < cycles; n++) begin
        next_edge();
        if (tap[0] !== expected[offset + n]) begin
          if (first_mismatch < 0) first_mismatch = n;
          mismatches++;
        end
      end
      check({"bitstream_", name}, mismatches == 0,
            $sformatf("%0d of %0d bits differ, the first after edge %0d", mismatches, cycles, first_mismatch + 1));
      check({"width_", name}, overflows == 0, $sformatf("%0d integrator overflows", overflows));
    end
    $fclose(handle);
    if (case_count == 0) $fatal(1, "%s holds no case", vector_path);
  endtask

  // LONG DC RUNS
  // Settle is the value after edge k of the run. It must be high from the
  // reset through edge SETTLE_CYCLES - 1. A trim change after edge TRIM_CHANGE
  // reaches the compare two flops later and must raise settle after edge
  // TRIM_CHANGE + 3 for exactly SETTLE_CYCLES edges.
  real span;

  function automatic bit settle_expected(input int edge_number, input bit trim_moves);
    if (edge_number < SETTLE_CYCLES) return 1'b1;
    if (!trim_moves) return 1'b0;
    return edge_number >= TRIM_CHANGE + 3 && edge_number < TRIM_CHANGE + 3 + SETTLE_CYCLES;
  endfunction

  task automatic long_run(input string run_name, input int code, input bit trim_moves);
    real   sum, level_expected, level_measured, tolerance;
    int    reset_errors, trim_errors, first_reset, first_trim;

    start(2'd0, code, 0, 0, 0, 0);
    sum = 0.0;
    reset_errors = 0;
    trim_errors = 0;
    first_reset = -1;
    first_trim = -1;
    for (int edge_number = 1; edge_number <= LONG_CYCLES; edge_number++) begin
      next_edge();
      if (settle !== settle_expected(edge_number, trim_moves)) begin
        if (edge_number <= TRIM_CHANGE) begin
          if (first_reset < 0) first_reset = edge_number;
          reset_errors++;
        end else begin
          if (first_trim < 0) first_trim = edge_number;
          trim_errors++;
        end
      end
      if (edge_number > LEVEL_START && edge_number <= LEVEL_START + LEVEL_CYCLES) sum += vmean;
      if (trim_moves && edge_number == TRIM_CHANGE) begin
        @(negedge clk);
        trim = 6'd45;
      end
    end

    check({"width_", run_name}, overflows == 0, $sformatf("%0d integrator overflows in %0d cycles", overflows,
                                                          LONG_CYCLES));
    check({"settle_after_reset_", run_name}, reset_errors == 0,
          $sformatf("%0d edges wrong, the first at edge %0d", reset_errors, first_reset));
    if (trim_moves)
      check({"settle_after_trim_", run_name}, trim_errors == 0,
            $sformatf("%0d edges wrong, the first at edge %0d", trim_errors, first_trim));

    // A one-bit miscount over the window moves the mean by 2 * span / LEVEL_CYCLES.
    level_expected = FULL_SCALE * code / 32768.0 * span;
    level_measured = sum / LEVEL_CYCLES;
    tolerance = 8.0 * span / LEVEL_CYCLES;
    $display("level_%s: model mean %.6f V, code asks for %.6f V", run_name, level_measured, level_expected);
    check({"level_", run_name}, level_measured - level_expected <= tolerance
                                && level_expected - level_measured <= tolerance,
          $sformatf("model mean %.6f V, code asks for %.6f V, tolerance %.6f V", level_measured, level_expected,
                    tolerance));
  endtask

  initial begin
    if (!$value$plusargs("vectors=%s", vector_path)) $fatal(1, "no +vectors=PATH");
    if (!$value$plusargs("expected=%s", expected_path)) $fatal(1, "no +expected=PATH");
    if (!$value$plusargs("expected_bits=%d", total_bits) || total_bits < 1 || total_bits > MAX_BITS)
      $fatal(1, "no +expected_bits=COUNT up to %0d", MAX_BITS);
    if (!$value$plusargs("model_span=%f", span) || span <= 0.0) $fatal(1, "no +model_span=VOLTS");

    // The model reads tap at the first clock edge, so the reset comes before it.
    #1 rst_n = 1'b0;

    vector_runs();
    long_run("dc_positive", 32767, 1'b1);
    long_run("dc_negative", -32768, 1'b1);
    long_run("dc_zero", 0, 1'b0);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
