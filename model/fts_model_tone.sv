// Sine from the stimulus logic through the DAC model, recorded after settling.
`timescale 1ns / 1ps

module fts_model_tone #(
  parameter int MODE           = 2,
  parameter int SINE_STEP      = 16384,   // fs/1024
  parameter int SINE_AMPLITUDE = 46396,   // -3 dBFS
  parameter int TRIM           = 32,
  parameter int SETTLE_CYCLES  = 64,
  parameter int RESET_CYCLES   = 4,
  parameter int LEAD_CYCLES    = 2048
);

  logic        clk = 1'b0;
  logic        rst_n;
  logic [15:0] tap;
  logic        settle;
  real         vout;
  real         vmean;

  string       out_path;
  int          cycles;
  int          handle;

  fts_stim #(.SETTLE_CYCLES(SETTLE_CYCLES)) stim (
    .clk            (clk),
    .rst_n          (rst_n),
    .mode           (2'(MODE)),
    .dc_level       (16'sd0),
    .ramp_step      (16'd0),
    .sine_step      (24'(SINE_STEP)),
    .sine_amplitude (16'(SINE_AMPLITUDE)),
    .pattern        (4'd0),
    .trim           (6'(TRIM)),
    .tap            (tap),
    .settle         (settle),
    .trim_on        ()
  );

  fts_dac_model dac (
    .clk   (clk),
    .tap   (tap),
    .vout  (vout),
    .vmean (vmean)
  );

  initial begin
    real half_period;

    // An assignment rather than an initializer, so that the tap register sees a negative edge and resets at once.
    rst_n = 1'b0;
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out=PATH given");
    cycles = 2 ** 16;
    void'($value$plusargs("cycles=%d", cycles));
    if (cycles < 1) $fatal(1, "cycles must be positive, got %0d", cycles);
    handle = $fopen(out_path, "w");
    if (handle == 0) $fatal(1, "cannot write %s", out_path);

    wait (dac.loaded);
    half_period = dac.period * 0.5e9;

    // RESET AND LEAD-IN
    repeat (RESET_CYCLES) begin
      #(half_period) clk = 1'b1;
      #(half_period) clk = 1'b0;
    end
    rst_n = 1'b1;
    repeat (LEAD_CYCLES) begin
      #(half_period) clk = 1'b1;
      #(half_period) clk = 1'b0;
    end

    // RECORD
    repeat (cycles) begin
      #(half_period) clk = 1'b1;
      #(half_period) clk = 1'b0;
      $fwrite(handle, "%.9e %.9e\n", vout, vmean);
    end
    $fclose(handle);
    $finish;
  end

endmodule
