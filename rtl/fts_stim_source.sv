// DC, triangle ramp and sine sources of the stimulus, one registered sample a cycle.
module fts_stim_source (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [1:0]         mode,            // 0 dc, 1 ramp, 2 sine, 3 pattern
  input  logic signed [15:0] dc_level,
  input  logic [15:0]        ramp_step,
  input  logic [23:0]        sine_step,       // fs * sine_step / 2**24
  input  logic [15:0]        sine_amplitude,  // 2**16 is full scale
  output logic signed [15:0] sample
);

  localparam logic signed [17:0] TOP = 18'sd32767;
  localparam logic signed [17:0] BOTTOM = -18'sd32768;

  logic [23:0]        phase;
  logic [14:0]        magnitude;
  logic [22:0]        low_sum, low_carry;         // magnitude times the low byte of the amplitude
  logic [22:0]        high_sum, high_carry;       // and times the high byte
  logic [14:0]        scaled;
  logic [2:0]         negative;                   // sign of the wave at each stage
  logic signed [15:0] ramp;
  logic               rising;

  logic [45:0]        low_product, high_product;
  logic [30:0]        product_sum, product_carry;
  logic [7:0]         table_index;
  logic [14:0]        table_value;
  logic [30:0]        product;
  logic signed [15:0] sine_value;
  logic signed [17:0] ramp_sum;
  logic               ramp_over, ramp_under;

  // Every carry-propagate sum below is a Kogge-Stone tree written in vector
  // operations, because the stock synthesis turns + into a ripple chain of
  // full adders of 1.0 to 1.35 ns a bit at ss_n40C_1v60.
  function automatic logic [31:0] prefix_sum(input logic [31:0] a, b, input logic carry_in);
    logic [31:0] generated, propagated;
    propagated = a ^ b;
    generated = a & b | propagated & 32'(carry_in);
    for (int span = 1; span < 32; span *= 2) begin
      generated = generated | propagated & (generated << span);
      propagated = propagated & (propagated << span);
    end
    return a ^ b ^ {generated[30:0], carry_in};
  endfunction

  // Magnitude times one byte, as a sum and a carry vector from four levels of
  // 3:2 compressors. Every row is positive and the product is under 2**23, so
  // no vector of the tree wraps.
  function automatic logic [45:0] byte_product(input logic [14:0] magnitude, input logic [7:0] factor);
    logic [22:0] row [8];
    logic [22:0] s1, c1, s2, c2, s3, c3, s4, c4, s5, c5, s6, c6;
    for (int bit_index = 0; bit_index < 8; bit_index++)
      row[bit_index] = factor[bit_index] ? 23'(magnitude) << bit_index : '0;
    s1 = row[0] ^ row[1] ^ row[2];
    c1 = (row[0] & row[1] | row[0] & row[2] | row[1] & row[2]) << 1;
    s2 = row[3] ^ row[4] ^ row[5];
    c2 = (row[3] & row[4] | row[3] & row[5] | row[4] & row[5]) << 1;
    s3 = s1 ^ c1 ^ s2;
    c3 = (s1 & c1 | s1 & s2 | c1 & s2) << 1;
    s4 = c2 ^ row[6] ^ row[7];
    c4 = (c2 & row[6] | c2 & row[7] | row[6] & row[7]) << 1;
    s5 = s3 ^ c3 ^ s4;
    c5 = (s3 & c3 | s3 & s4 | c3 & s4) << 1;
    s6 = s5 ^ c5 ^ c4;
    c6 = (s5 & c5 | s5 & c4 | c5 & c4) << 1;
    return {s6, c6};
  endfunction

  // SINE TABLE
  assign table_index = phase[22] ? ~phase[21:14] : phase[21:14];

  fts_sine_rom rom (
    .index     (table_index),
    .magnitude (table_value)
  );

  // SINE SCALING
  // The byte products are registered as vectors and summed a cycle later.
  assign low_product = byte_product(magnitude, sine_amplitude[7:0]);
  assign high_product = byte_product(magnitude, sine_amplitude[15:8]);
  always_comb begin
    logic [30:0] a, b, c, d, s1, c1;
    a = 31'(low_sum);
    b = 31'(low_carry);
    c = 31'(high_sum) << 8;
    d = 31'(high_carry) << 8;
    s1 = a ^ b ^ c;
    c1 = (a & b | a & c | b & c) << 1;
    product_sum = s1 ^ c1 ^ d;
    product_carry = (s1 & c1 | s1 & d | c1 & d) << 1;
  end
  assign product = 31'(prefix_sum(32'(product_sum), 32'(product_carry), 1'b0));
  assign sine_value = negative[2] ? -$signed({1'b0, scaled}) : $signed({1'b0, scaled});

  // RAMP
  // The clamps look at the top bits of the sum, which hold its range.
  assign ramp_sum = 18'(prefix_sum(32'(18'(ramp)), 32'(rising ? {2'b00, ramp_step} : ~{2'b00, ramp_step}), !rising));
  assign ramp_over = !ramp_sum[17] && (ramp_sum[16] || ramp_sum[15]);
  assign ramp_under = ramp_sum[17] && !(ramp_sum[16] && ramp_sum[15]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= '0;
      magnitude    <= '0;
      low_sum      <= '0;
      low_carry    <= '0;
      high_sum     <= '0;
      high_carry   <= '0;
      scaled       <= '0;
      negative     <= '0;
      ramp         <= BOTTOM[15:0];
      rising       <= 1'b1;
      sample       <= '0;
    end else begin
      phase        <= 24'(prefix_sum(32'(phase), 32'(sine_step), 1'b0));
      magnitude    <= table_value;
      {low_sum, low_carry}   <= low_product;
      {high_sum, high_carry} <= high_product;
      scaled       <= product[30:16];
      negative     <= {negative[1:0], phase[23]};

      if (rising && ramp_over) begin
        ramp   <= TOP[15:0];
        rising <= 1'b0;
      end else if (!rising && ramp_under) begin
        ramp   <= BOTTOM[15:0];
        rising <= 1'b1;
      end else begin
        ramp <= ramp_sum[15:0];
      end

      case (mode)
        2'd0:    sample <= dc_level;
        2'd1:    sample <= ramp;
        2'd2:    sample <= sine_value;
        default: sample <= '0;
      endcase
    end
  end

endmodule
