// Third-order CIFF delta-sigma modulator with a one-bit quantizer.
module fts_ciff (
  input  logic               clk,
  input  logic               rst_n,
  input  logic signed [15:0] sample,  // u = 0.75 * sample / 2**15
  output logic               bit_out
);

  localparam logic signed [31:0] FEEDBACK = 32'sd131072;  // v into x1

  logic signed [21:0] x1;
  logic signed [22:0] x2;
  logic signed [24:0] x3_fine;  // x3 with 7 more fractional bits
  logic signed [17:0] x3;

  logic signed [31:0] quantizer_in;  // 64 * y
  logic signed [31:0] x1_up, x1_down, x1_sum;
  logic signed [37:0] x2_sum, x3_sum;  // 64 times the new state
  logic signed [21:0] x1_next;
  logic signed [22:0] x2_next;
  logic signed [24:0] x3_next;

  assign x3 = x3_fine[24:7];

  // QUANTIZER
  // 64 y = 67 x1 + 29 x2 + 453 x3 + 384 u. Every constant product is written as
  // shifted terms in signed digits, so that synthesis puts all of them in one
  // carry-save tree instead of forming each product with its own adder first.
  assign quantizer_in = (32'(x1) <<< 6) + (32'(x1) <<< 1) + 32'(x1)
                      + (32'(x2) <<< 5) - (32'(x2) <<< 2) + 32'(x2)
                      + (32'(x3) <<< 9) - (32'(x3) <<< 6) + (32'(x3) <<< 2) + 32'(x3)
                      + (32'(sample) <<< 9) - (32'(sample) <<< 7);
  assign bit_out = ~quantizer_in[31];

  // FIRST INTEGRATOR
  // x1 gains 3 u and the feedback. Both feedback choices are formed beside the
  // quantizer, so the bit only selects.
  assign x1_up = 32'(x1) + (32'(sample) <<< 1) + 32'(sample) + FEEDBACK;
  assign x1_down = 32'(x1) + (32'(sample) <<< 1) + 32'(sample) - FEEDBACK;
  assign x1_sum = bit_out ? x1_down : x1_up;
  assign x1_next = x1_sum[21:0];

  // RESONATOR
  // x2 gains x1 / 2 - 3 x3 / 64, and x3 accumulates x2_next at its fine scale.
  // The x3 update repeats the terms of x2_next instead of waiting for them, so
  // each sum is one carry-save tree and one carry chain. The sums are kept at
  // 6 extra fractional bits and dropped after the chain, which floors each
  // whole sum.
  assign x2_sum = (38'(x2) <<< 6) + (38'(x1 >>> 1) <<< 6) - (38'(x3) <<< 1) - 38'(x3);
  assign x2_next = x2_sum[28:6];
  assign x3_sum = (38'(x3_fine) <<< 6) + (38'(x2) <<< 6) + (38'(x1 >>> 1) <<< 6) - (38'(x3) <<< 1) - 38'(x3);
  assign x3_next = x3_sum[30:6];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      x1      <= '0;
      x2      <= '0;
      x3_fine <= '0;
    end else begin
      x1      <= x1_next;
      x2      <= x2_next;
      x3_fine <= x3_next;
    end
  end

endmodule
