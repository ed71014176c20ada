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
  logic               negative;
  logic signed [15:0] ramp;
  logic               rising;

  logic [7:0]         table_index;
  logic [14:0]        table_value;
  logic signed [17:0] ramp_sum;
  logic [30:0]        product;
  logic signed [15:0] sine_value;

  // SINE TABLE
  assign table_index = phase[22] ? ~phase[21:14] : phase[21:14];

  fts_sine_rom rom (
    .index     (table_index),
    .magnitude (table_value)
  );

  assign product = magnitude * sine_amplitude;
  assign sine_value = negative ? -$signed({1'b0, product[30:16]}) : $signed({1'b0, product[30:16]});

  // RAMP
  assign ramp_sum = rising ? 18'(ramp) + $signed({2'b00, ramp_step}) : 18'(ramp) - $signed({2'b00, ramp_step});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= '0;
      magnitude <= '0;
      negative  <= 1'b0;
      ramp      <= BOTTOM[15:0];
      rising    <= 1'b1;
      sample    <= '0;
    end else begin
      phase     <= phase + sine_step;
      magnitude <= table_value;
      negative  <= phase[23];

      if (rising && ramp_sum > TOP) begin
        ramp   <= TOP[15:0];
        rising <= 1'b0;
      end else if (!rising && ramp_sum < BOTTOM) begin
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
