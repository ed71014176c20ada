// Reset test of fts_stim: unknown outputs after a reset from an unknown start, in every mode.
`timescale 1ns / 1ps

module fts_reset_tb;

  localparam int RESET_CYCLES = 4;
  localparam int WATCH_CYCLES = 100;

  logic        clk = 1'b0;
  logic        rst_n;  // unknown until the test drives it
  logic [15:0] tap[4];
  logic        settle[4];
  logic [62:0] trim_on[4];

  // One instance per mode, so that every mode starts from unknown registers.
  for (genvar m = 0; m < 4; m++) begin : mode_instance
    fts_stim #(.SETTLE_CYCLES(16)) dut (
      .clk            (clk),
      .rst_n          (rst_n),
      .mode           (2'(m)),
      .dc_level       (16'sd12345),
      .ramp_step      (16'd700),
      .sine_step      (24'd16384),
      .sine_amplitude (16'd46396),
      .pattern        (4'b0110),
      .trim           (6'd37),
      .tap            (tap[m]),
      .settle         (settle[m]),
      .trim_on        (trim_on[m])
    );
  end

  always #5 clk = ~clk;

  // UNKNOWN COUNT
  // Bit by bit, because $isunknown of a concatenation of port nets reads 1
  // for known values in Icarus 13.
  function automatic int unknown_bits(input int m, input bit registers_only);
    int count = 0;
    for (int k = 0; k < 16; k++) if (tap[m][k] !== 1'b0 && tap[m][k] !== 1'b1) count++;
    if (settle[m] !== 1'b0 && settle[m] !== 1'b1) count++;
    if (!registers_only)
      for (int k = 0; k < 63; k++) if (trim_on[m][k] !== 1'b0 && trim_on[m][k] !== 1'b1) count++;
    return count;
  endfunction

  int known = 0;
  int unknowns = 0;
  int per_mode[4];

  initial begin
    // The registered outputs must start unknown, or an initial value would hide a missing reset.
    #1;
    for (int m = 0; m < 4; m++) known += 17 - unknown_bits(m, 1'b1);

    rst_n = 1'b0;
    repeat (RESET_CYCLES) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    for (int n = 0; n < WATCH_CYCLES; n++) begin
      @(posedge clk);
      #1;
      for (int m = 0; m < 4; m++) per_mode[m] += unknown_bits(m, 1'b0);
      @(negedge clk);
      for (int m = 0; m < 4; m++) per_mode[m] += unknown_bits(m, 1'b0);
    end

    for (int m = 0; m < 4; m++) begin
      if (per_mode[m] != 0) $display("FAIL mode %0d: %0d unknown output bits", m, per_mode[m]);
      unknowns += per_mode[m];
    end
    $display("known_before_reset = %0d", known);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
