// Third-order CIFF delta-sigma modulator with a one-bit quantizer, its states in carry-save form.
module fts_ciff (
  input  logic               clk,
  input  logic               rst_n,
  input  logic signed [15:0] sample,  // u = 0.75 * sample / 2**15
  output logic               bit_out
);

  localparam int STATE_WIDTH = 29;
  localparam int LEVEL_WIDTH = 19;  // 64 y in units of 2**9, up to 2**27

  typedef logic [STATE_WIDTH-1:0] state_t;
  typedef logic [LEVEL_WIDTH-1:0] level_t;

  // FEEDBACK CONSTANTS
  // The states run two decisions behind the loop, so the bit of two cycles ago
  // enters all three at once: F into x1, 2 F - 48 into x2 and 3 F - 48 into x3,
  // with F = 2**17. The quantizer sum meets that bit as (67 + 29 / 2 + 453 / 256) F
  // and the previous bit as 67 F, both in units of 2**9.
  localparam int FEEDBACK         = 2 ** 17;
  localparam int X2_FEEDBACK      = 2 * FEEDBACK - 48;
  localparam int X3_FEEDBACK      = 3 * FEEDBACK - 48;
  localparam int QUANTIZER_LAGGED = 21317;
  localparam int QUANTIZER_DIRECT = 17152;

  // WRAP CORRECTION
  // A pair holds x3 only modulo 2**29 and each vector can wrap on its own. Both
  // vectors reading 01 or 10 at the top mean that their signed sum is 2**29 too
  // high or too low, which holds while |x3| < 2**27. The resonator term and the
  // quantizer read x3 shifted right, where that error survives, so it is taken
  // out in their constants. The pairs of x1 and x2 are wide enough that their
  // wrap drops out of the quantizer sum modulo 2**19.
  localparam int RESONATOR_WRAP = 3 * 2 ** (STATE_WIDTH - 13);
  localparam int QUANTIZER_WRAP = 2 ** 18 - 2 ** 14 - 2 ** 12;

  localparam state_t X1_RAISE = state_t'(FEEDBACK);
  localparam state_t X1_LOWER = state_t'(-FEEDBACK);
  localparam level_t RAISE    = level_t'(QUANTIZER_DIRECT);
  localparam level_t LOWER    = level_t'(-QUANTIZER_DIRECT);

  state_t x1_sum, x1_carry;  // x1
  state_t x2_sum, x2_carry;  // 2 x2
  state_t x3_sum, x3_carry;  // 2 x3 at its fine scale
  level_t partial_a, partial_b, partial_c, partial_d;  // 64 y less the previous bit
  logic   last_bit;

  logic   [3:0] x3_top;
  logic         x3_wrap_up, x3_wrap_down;
  level_t       sum_word;
  logic         decided;

  state_t x1_next_sum, x1_next_carry, x2_next_sum, x2_next_carry, x3_next_sum, x3_next_carry;
  level_t partial_next_a, partial_next_b, partial_next_c, partial_next_d;

  // The 3:2 compressor is a macro, not a function, because Icarus takes about
  // a microsecond for each function call, which would double the bench times.
  `define FTS_COMPRESS(sum, carry, a, b, c) \
    {sum, carry} = {(a) ^ (b) ^ (c), ((a) & (b) | (c) & ((a) | (b))) << 1};

  assign x3_top = {x3_sum[STATE_WIDTH-1 -: 2], x3_carry[STATE_WIDTH-1 -: 2]};
  assign x3_wrap_up = x3_top == 4'b0101;
  assign x3_wrap_down = x3_top == 4'b1010;
  assign decided = !sum_word[LEVEL_WIDTH-1];
  assign bit_out = last_bit;

  always_comb begin
    state_t u, double_u, x1_constant, x2_constant, x3_constant;
    state_t coarse_sum, coarse_carry, fine_sum, fine_carry;  // x3 / 2**11 inverted, x3 / 2**13
    state_t a0, a1, a2, a3, b0, b1, b2, b3, c0, c1, c2, c3, d0, d1, e0, e1, f0, f1;
    level_t q0, q1, q2, q3, q4, q5, q6, q7, q8, q9, q10, q11, q12, q13, q14, q15, q16, q17, q18, q19, q20, q21;
    level_t quantizer_constant, direct, generated, propagated;

    u = state_t'(sample);
    double_u = u << 1;
    coarse_sum = ~state_t'($signed(x3_sum) >>> 11);
    coarse_carry = ~state_t'($signed(x3_carry) >>> 11);
    fine_sum = state_t'($signed(x3_sum) >>> 13);
    fine_carry = state_t'($signed(x3_carry) >>> 13);

    // The constants hold the lagged feedback, the ones of the inverted vectors
    // and the wrap correction. Each is a constant expression, so synthesis
    // makes a select of constants and never an adder.
    x1_constant = last_bit ? X1_LOWER : X1_RAISE;
    case ({last_bit, x3_wrap_up, x3_wrap_down})
      3'b010: begin
        x2_constant = state_t'(2 + X2_FEEDBACK + RESONATOR_WRAP);
        x3_constant = state_t'(2 + X3_FEEDBACK + RESONATOR_WRAP);
        quantizer_constant = level_t'(5 + QUANTIZER_LAGGED + QUANTIZER_WRAP);
      end
      3'b001: begin
        x2_constant = state_t'(2 + X2_FEEDBACK - RESONATOR_WRAP);
        x3_constant = state_t'(2 + X3_FEEDBACK - RESONATOR_WRAP);
        quantizer_constant = level_t'(5 + QUANTIZER_LAGGED - QUANTIZER_WRAP);
      end
      3'b110: begin
        x2_constant = state_t'(2 - X2_FEEDBACK + RESONATOR_WRAP);
        x3_constant = state_t'(2 - X3_FEEDBACK + RESONATOR_WRAP);
        quantizer_constant = level_t'(5 - QUANTIZER_LAGGED + QUANTIZER_WRAP);
      end
      3'b101: begin
        x2_constant = state_t'(2 - X2_FEEDBACK - RESONATOR_WRAP);
        x3_constant = state_t'(2 - X3_FEEDBACK - RESONATOR_WRAP);
        quantizer_constant = level_t'(5 - QUANTIZER_LAGGED - QUANTIZER_WRAP);
      end
      3'b100: begin
        x2_constant = state_t'(2 - X2_FEEDBACK);
        x3_constant = state_t'(2 - X3_FEEDBACK);
        quantizer_constant = level_t'(5 - QUANTIZER_LAGGED);
      end
      default: begin
        x2_constant = state_t'(2 + X2_FEEDBACK);
        x3_constant = state_t'(2 + X3_FEEDBACK);
        quantizer_constant = level_t'(5 + QUANTIZER_LAGGED);
      end
    endcase

    // FIRST INTEGRATOR
    // x1 gains 3 u.
    `FTS_COMPRESS(a0, a1, x1_sum, x1_carry, double_u)
    `FTS_COMPRESS(b0, b1, a0, a1, u)
    `FTS_COMPRESS(x1_next_sum, x1_next_carry, b0, b1, x1_constant)

    // SECOND AND THIRD INTEGRATORS
    // x2 gains x1 - 3 x3 / 2**13 and x3 gains the new x2, so both trees start
    // from the same vectors. The constants settle last, so they join at the
    // last level for x2 and at the third for x3.
    `FTS_COMPRESS(a0, a1, x2_sum, x2_carry, x1_sum)
    `FTS_COMPRESS(a2, a3, x1_carry, coarse_sum, coarse_carry)
    `FTS_COMPRESS(b0, b1, a0, a1, a2)

    `FTS_COMPRESS(b2, b3, a3, fine_sum, fine_carry)
    `FTS_COMPRESS(c0, c1, b0, b1, b2)
    `FTS_COMPRESS(d0, d1, c0, c1, b3)
    `FTS_COMPRESS(x2_next_sum, x2_next_carry, d0, d1, x2_constant)

    `FTS_COMPRESS(e0, e1, x3_sum, x3_carry, fine_sum)
    `FTS_COMPRESS(f0, f1, a3, fine_carry, e0)
    `FTS_COMPRESS(c0, c1, b0, b1, f0)
    `FTS_COMPRESS(c2, c3, f1, e1, x3_constant)
    `FTS_COMPRESS(d0, d1, c0, c1, c2)
    `FTS_COMPRESS(x3_next_sum, x3_next_carry, d0, d1, c3)

    // QUANTIZER SUM
    // 64 y = 67 x1 + 29 x2 + 453 x3 + 384 u for the registered states, each
    // vector floored at 2**9, reduced to four vectors in five levels.
    q0 = level_t'($signed(x1_sum) >>> 3);
    q1 = level_t'($signed(x1_carry) >>> 3);
    q2 = level_t'($signed(x1_sum) >>> 8);
    q3 = level_t'($signed(x1_carry) >>> 8);
    q4 = level_t'($signed(x1_sum) >>> 9);
    q5 = level_t'($signed(x1_carry) >>> 9);
    q6 = level_t'($signed(x2_sum) >>> 5);
    q7 = level_t'($signed(x2_carry) >>> 5);
    q8 = ~level_t'($signed(x2_sum) >>> 8);
    q9 = ~level_t'($signed(x2_carry) >>> 8);
    q10 = level_t'($signed(x2_sum) >>> 10);
    q11 = level_t'($signed(x2_carry) >>> 10);
    q12 = level_t'($signed(x3_sum) >>> 8);
    q13 = level_t'($signed(x3_carry) >>> 8);
    q14 = level_t'(coarse_sum);
    q15 = level_t'(coarse_carry);
    q16 = level_t'($signed(x3_sum) >>> 15);
    q17 = level_t'($signed(x3_carry) >>> 15);
    q18 = level_t'($signed(x3_sum) >>> 17);
    q19 = level_t'($signed(x3_carry) >>> 17);
    q20 = level_t'(sample);
    q21 = ~level_t'(sample >>> 2);

    `FTS_COMPRESS(q0, q1, q0, q1, q2)
    `FTS_COMPRESS(q2, q3, q3, q4, q5)
    `FTS_COMPRESS(q4, q5, q6, q7, q8)
    `FTS_COMPRESS(q6, q7, q9, q10, q11)
    `FTS_COMPRESS(q8, q9, q12, q13, q14)
    `FTS_COMPRESS(q10, q11, q15, q16, q17)
    `FTS_COMPRESS(q12, q13, q18, q19, q20)

    `FTS_COMPRESS(q0, q1, q0, q1, q2)
    `FTS_COMPRESS(q2, q3, q3, q4, q5)
    `FTS_COMPRESS(q4, q5, q6, q7, q8)
    `FTS_COMPRESS(q6, q7, q9, q10, q11)
    `FTS_COMPRESS(q8, q9, q12, q13, q21)

    `FTS_COMPRESS(q0, q1, q0, q1, q2)
    `FTS_COMPRESS(q2, q3, q3, q4, q5)
    `FTS_COMPRESS(q4, q5, q6, q7, q8)

    `FTS_COMPRESS(q0, q1, q0, q1, q2)
    `FTS_COMPRESS(q2, q3, q3, q4, q5)

    `FTS_COMPRESS(partial_next_a, partial_next_b, q0, q1, q2)
    `FTS_COMPRESS(partial_next_c, partial_next_d, q3, q9, quantizer_constant)

    // DECISION
    // The registered sum lacks only the previous bit, which adds 67 F or takes
    // it away. The sign comes from a parallel-prefix carry tree, written out
    // because synthesis maps every adder to a ripple chain.
    direct = last_bit ? LOWER : RAISE;
    `FTS_COMPRESS(q0, q1, partial_a, partial_b, partial_c)
    `FTS_COMPRESS(q0, q1, q0, q1, partial_d)
    `FTS_COMPRESS(q0, q1, q0, q1, direct)
    generated = q0 & q1;
    propagated = q0 ^ q1;
    generated = generated | propagated & generated << 1;
    propagated = propagated & propagated << 1;
    generated = generated | propagated & generated << 2;
    propagated = propagated & propagated << 2;
    generated = generated | propagated & generated << 4;
    propagated = propagated & propagated << 4;
    generated = generated | propagated & generated << 8;
    propagated = propagated & propagated << 8;
    generated = generated | propagated & generated << 16;
    sum_word = q0 ^ q1 ^ generated << 1;
  end

  `undef FTS_COMPRESS

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      x1_sum    <= '0;
      x1_carry  <= '0;
      x2_sum    <= '0;
      x2_carry  <= '0;
      x3_sum    <= '0;
      x3_carry  <= '0;
      partial_a <= '0;
      partial_b <= '0;
      partial_c <= '0;
      partial_d <= '0;
      last_bit  <= 1'b0;
    end else begin
      x1_sum    <= x1_next_sum;
      x1_carry  <= x1_next_carry;
      x2_sum    <= x2_next_sum;
      x2_carry  <= x2_next_carry;
      x3_sum    <= x3_next_sum;
      x3_carry  <= x3_next_carry;
      partial_a <= partial_next_a;
      partial_b <= partial_next_b;
      partial_c <= partial_next_c;
      partial_d <= partial_next_d;
      last_bit  <= decided;
    end
  end

endmodule
