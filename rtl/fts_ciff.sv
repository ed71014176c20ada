// Third-order CIFF delta-sigma modulator with a one-bit quantizer.
module fts_ciff (
  input  logic               clk,
  input  logic               rst_n,
  input  logic signed [15:0] sample,  // u = 0.75 * sample / 2**15
  output logic               bit_out
);

  // LOOP CONSTANTS
  localparam logic signed [31:0] A1 = 32'sd67;           // feedforward, in 64ths
  localparam logic signed [31:0] A2 = 32'sd29;
  localparam logic signed [31:0] A3 = 32'sd453;
  localparam logic signed [31:0] G1 = 32'sd3;            // resonator, in 64ths
  localparam logic signed [31:0] INPUT_PATH = 32'sd384;  // direct u path, in 64ths
  localparam logic signed [31:0] INPUT_GAIN = 32'sd3;    // u into x1
  localparam logic signed [31:0] FEEDBACK = 32'sd131072; // v into x1

  logic signed [21:0] x1;
  logic signed [22:0] x2;
  logic signed [17:0] x3;

  logic signed [31:0] quantizer_in;  // 64 * y
  logic signed [31:0] x1_sum, x2_sum, x3_sum;
  logic signed [21:0] x1_next;
  logic signed [22:0] x2_next;
  logic signed [17:0] x3_next;

  // QUANTIZER
  assign quantizer_in = A1 * x1 + A2 * x2 + A3 * x3 + INPUT_PATH * sample;
  assign bit_out = ~quantizer_in[31];

  // INTEGRATORS
  // x3 takes the new x2 so that the resonator poles sit exactly on the unit circle.
  assign x1_sum = 32'(x1) + INPUT_GAIN * sample + (bit_out ? -FEEDBACK : FEEDBACK);
  assign x1_next = x1_sum[21:0];
  assign x2_sum = 32'(x2) + (32'(x1) >>> 1) - ((G1 * x3) >>> 6);
  assign x2_next = x2_sum[22:0];
  assign x3_sum = 32'(x3) + (32'(x2_next) >>> 7);
  assign x3_next = x3_sum[17:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      x1 <= '0;
      x2 <= '0;
      x3 <= '0;
    end else begin
      x1 <= x1_next;
      x2 <= x2_next;
      x3 <= x3_next;
    end
  end

endmodule
