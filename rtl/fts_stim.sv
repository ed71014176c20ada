// Stimulus logic: sources, CIFF modulator, pattern generator and 16-bit tap register.
module fts_stim #(
  parameter int SETTLE_CYCLES = 2 ** 14
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [1:0]         mode,            // 0 dc, 1 ramp, 2 sine, 3 pattern
  input  logic signed [15:0] dc_level,
  input  logic [15:0]        ramp_step,
  input  logic [23:0]        sine_step,
  input  logic [15:0]        sine_amplitude,
  input  logic [3:0]         pattern,         // pattern[3] goes out first
  input  logic [5:0]         trim,
  output logic [15:0]        tap,             // tap[0] is the newest bit
  output logic               settle,
  output logic [62:0]        trim_on          // bias trim unit k on
);

  logic signed [15:0] sample;
  logic               modulator_bit;
  logic [1:0]         pattern_index;
  logic               next_bit;

  fts_stim_source source (
    .clk            (clk),
    .rst_n          (rst_n),
    .mode           (mode),
    .dc_level       (dc_level),
    .ramp_step      (ramp_step),
    .sine_step      (sine_step),
    .sine_amplitude (sine_amplitude),
    .sample         (sample)
  );

  fts_ciff modulator (
    .clk     (clk),
    .rst_n   (rst_n),
    .sample  (sample),
    .bit_out (modulator_bit)
  );

  fts_settle #(.SETTLE_CYCLES(SETTLE_CYCLES)) settle_timer (
    .clk    (clk),
    .rst_n  (rst_n),
    .trim   (trim),
    .settle (settle)
  );

  // TRIM DECODER
  // Combinational from the pins, so the bias block holds its code from power-up,
  // before any clock edge. A glitch while the pins change is covered by settle.
  always_comb
    for (int k = 0; k < 63; k++)
      trim_on[k] = (trim > 6'(k));

  localparam logic [15:0] TAP_RESET = 16'h5555;

  // TAP REGISTER
  // It resets to alternate ones and zeros, which the symmetric weights split
  // exactly in half, so the output starts at mid-scale instead of a full-scale step.
  assign next_bit = (mode == 2'd3) ? pattern[pattern_index] : modulator_bit;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tap           <= TAP_RESET;
      pattern_index <= 2'd3;
    end else begin
      tap           <= {tap[14:0], next_bit};
      pattern_index <= pattern_index - 2'd1;
    end
  end

endmodule
