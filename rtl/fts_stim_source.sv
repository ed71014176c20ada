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
  logic [22:0]        product_low, product_high;  // magnitude times each byte of the amplitude
  logic [14:0]        scaled;
  logic [2:0]         negative;                   // sign of the wave at each stage
  logic signed [15:0] ramp;
  logic               rising;

  logic [7:0]         table_index;
  logic [14:0]        table_value;
  logic [30:0]        product;
  logic signed [15:0] sine_value;
  logic signed [17:0] ramp_sum;
  logic               ramp_over, ramp_under;

  // SINE TABLE
  assign table_index = phase[22] ? ~phase[21:14] : phase[21:14];

  fts_sine_rom rom (
    .index     (table_index),
    .magnitude (table_value)
  );

  // SINE SCALING
  // The amplitude product is split by bytes and summed a cycle later, so no
  // stage holds more than one carry chain after its partial products.
  assign product = 31'(product_low) + (31'(product_high) << 8);
  assign sine_value = negative[2] ? -$signed({1'b0, scaled}) : $signed({1'b0, scaled});

  // RAMP
  // The clamps look at the top bits of the sum, which hold its range.
  assign ramp_sum = rising ? 18'(ramp) + $signed({2'b00, ramp_step}) : 18'(ramp) - $signed({2'b00, ramp_step});
  assign ramp_over = !ramp_sum[17] && (ramp_sum[16] || ramp_sum[15]);
  assign ramp_under = ramp_sum[17] && !(ramp_sum[16] && ramp_sum[15]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= '0;
      magnitude    <= '0;
      product_low  <= '0;
      product_high <= '0;
      scaled       <= '0;
      negative     <= '0;
      ramp         <= BOTTOM[15:0];
      rising       <= 1'b1;
      sample       <= '0;
    end else begin
      phase        <= phase + sine_step;
      magnitude    <= table_value;
      product_low  <= magnitude * sine_amplitude[7:0];
      product_high <= magnitude * sine_amplitude[15:8];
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
