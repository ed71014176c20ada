// Real-number model of the tap array and TIA, one step per clock cycle.
`timescale 1ns / 1ps

module fts_dac_model (
  input  logic        clk,
  input  logic [15:0] tap,    // tap[0] is the newest bit
  output real         vout,   // at the end of the cycle just ended (V)
  output real         vmean   // mean over that cycle (V)
);

  localparam int    TAPS      = 16;
  localparam int    MAX_POLES = 3;
  localparam real   PI        = 3.14159265358979323846;
  localparam real   BAND_EDGE = 390625.0;  // Hz

  // PARAMETERS
  real period;
  real tap_on[TAPS];
  real tap_off[TAPS];
  real charge_00[TAPS];  // charge of a cycle by the tap's old and new bit
  real charge_01[TAPS];
  real charge_10[TAPS];
  real charge_11[TAPS];
  real transresistance;
  real poles[MAX_POLES];
  int  pole_count;
  real offset;
  real noise_inband;

  bit  loaded;  // set once the parameter file has been read

  // BYTE TABLES
  // Entry {byte, pattern} holds the sum over the eight taps of that byte, so a
  // cycle costs two look-ups per sum instead of a loop over every tap.
  real static_table[512];  // tap current
  real table_00[512];      // charges over the period, by old and new bit
  real table_01[512];
  real table_10[512];
  real table_11[512];

  // FILTER CONSTANTS AND STATE
  real residue[MAX_POLES];
  real decay[MAX_POLES];
  real mean_weight[MAX_POLES];
  real state[MAX_POLES];
  real sigma;

  logic [15:0] previous;
  bit          started;
  integer      seed;
  real         spare;
  bit          has_spare;

  // PARAMETER FILE

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic bit is_space(input byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;  // space, tab, newline, return
  endfunction

  // Icarus' atoreal takes any prefix that looks like a number, so every value is checked whole first.
  function automatic bit is_number(input string text);
    int index = 0;
    int digits = 0;
    int length = text.len();
    if (index < length && (text[index] == "+" || text[index] == "-")) index++;
    while (index < length && is_digit(text[index])) begin
      index++;
      digits++;
    end
    if (index < length && text[index] == ".") begin
      index++;
      while (index < length && is_digit(text[index])) begin
        index++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (index < length && (text[index] == "e" || text[index] == "E")) begin
      index++;
      if (index < length && (text[index] == "+" || text[index] == "-")) index++;
      digits = 0;
      while (index < length && is_digit(text[index])) begin
        index++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return index == length;
  endfunction

  localparam int NAMES = 11;

  function automatic string name_of(input int number);
    case (number)
      0: return "period";
      1: return "tap_on";
      2: return "tap_off";
      3: return "charge_00";
      4: return "charge_01";
      5: return "charge_10";
      6: return "charge_11";
      7: return "transresistance";
      8: return "poles";
      9: return "offset";
      10: return "noise_inband";
      default: return "";
    endcase
  endfunction

  // zero for poles, which take 1 to MAX_POLES values
  function automatic int count_of(input int number);
    case (number)
      1, 2, 3, 4, 5, 6: return TAPS;
      8: return 0;
      default: return 1;
    endcase
  endfunction

  string path;
  int    line_number;
  bit    seen[NAMES];
  real   values[TAPS + 1];
  int    count;

  task automatic store(input string name);
    int number = -1;
    for (int index = 0; index < NAMES; index++)
      if (name_of(index) == name) number = index;
    if (number < 0) $fatal(1, "%s:%0d: unknown parameter %s", path, line_number, name);
    if (seen[number]) $fatal(1, "%s:%0d: %s given twice", path, line_number, name);
    seen[number] = 1;

    if (count_of(number) == 0) begin
      if (count < 1 || count > MAX_POLES)
        $fatal(1, "%s:%0d: %s takes 1 to %0d values, got %0d", path, line_number, name, MAX_POLES, count);
    end else if (count != count_of(number)) begin
      $fatal(1, "%s:%0d: %s takes %0d values, got %0d", path, line_number, name, count_of(number), count);
    end

    for (int k = 0; k < TAPS; k++)
      case (number)
        0: period = values[0];
        1: tap_on[k] = values[k];
        2: tap_off[k] = values[k];
        3: charge_00[k] = values[k];
        4: charge_01[k] = values[k];
        5: charge_10[k] = values[k];
        6: charge_11[k] = values[k];
        7: transresistance = values[0];
        8: if (k < count) poles[k] = values[k];
        9: offset = values[0];
        10: noise_inband = values[0];
      endcase
    if (number == 8) pole_count = count;
  endtask

  task automatic load();
    string line;
    string word;
    string name;
    int    handle;
    int    start;

    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "cannot open model parameters %s", path);
    line_number = 0;
    while ($fgets(line, handle) > 0) begin
      line_number++;
      name = "";
      count = 0;
      start = -1;
      for (int index = 0; index <= line.len(); index++) begin
        if (index == line.len() || is_space(line[index]) || line[index] == "#") begin
          if (start >= 0) begin
            word = line.substr(start, index - 1);
            if (name == "") begin
              name = word;
            end else if (!is_number(word)) begin
              $fatal(1, "%s:%0d: %s is not a number", path, line_number, word);
            end else begin
              // A line that is too long is cut here and caught by the count check.
              if (count < TAPS + 1) values[count] = word.atoreal();
              count++;
            end
            start = -1;
          end
          if (index < line.len() && line[index] == "#") break;
        end else if (start < 0) begin
          start = index;
        end
      end
      if (name != "") store(name);
    end
    $fclose(handle);

    for (int index = 0; index < NAMES; index++)
      if (!seen[index]) $fatal(1, "%s: %s is missing", path, name_of(index));
  endtask

  // FILTER SET-UP
  // Partial fractions of the product of the poles, each term an exact
  // zero-order-hold step and its mean over the cycle.
  task automatic prepare();
    real product;
    if (!(period > 0.0)) $fatal(1, "period must be positive, got %g", period);
    if (!(noise_inband >= 0.0)) $fatal(1, "noise_inband must not be negative, got %g", noise_inband);
    for (int j = 0; j < pole_count; j++) begin
      if (!(poles[j] > 0.0)) $fatal(1, "poles must be positive, got %g", poles[j]);
      for (int m = 0; m < j; m++)
        if (poles[m] == poles[j]) $fatal(1, "poles must be distinct, %g is given twice", poles[j]);
    end
    for (int j = 0; j < pole_count; j++) begin
      product = 1.0;
      for (int m = 0; m < pole_count; m++)
        if (m != j) product = product * poles[m] / (poles[m] - poles[j]);
      residue[j] = product;
      decay[j] = $exp(-2.0 * PI * poles[j] * period);
      mean_weight[j] = (1.0 - decay[j]) / (2.0 * PI * poles[j] * period);
    end
    sigma = noise_inband * $sqrt((0.5 / period) / BAND_EDGE);

    // byte sums of currents and charges
    for (int entry = 0; entry < 512; entry++) begin
      static_table[entry] = 0.0;
      table_00[entry] = 0.0;
      table_01[entry] = 0.0;
      table_10[entry] = 0.0;
      table_11[entry] = 0.0;
      for (int position = 0; position < 8; position++) begin
        int k = 8 * (entry / 256) + position;
        if (entry[position]) begin
          static_table[entry] += tap_on[k];
          table_00[entry] += charge_00[k] / period;
          table_01[entry] += charge_01[k] / period;
          table_10[entry] += charge_10[k] / period;
          table_11[entry] += charge_11[k] / period;
        end else begin
          static_table[entry] -= tap_off[k];
        end
      end
    end
  endtask

  initial begin
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "no +model_params=PATH given");
    seed = 1;
    void'($value$plusargs("model_seed=%d", seed));
    load();
    prepare();
    loaded = 1;
  end

  // NOISE
  // Box-Muller on two uniforms from $random, both outputs used in turn.
  function real uniform();
    return ($unsigned($random(seed)) + 0.5) / 4294967296.0;
  endfunction

  function real gaussian();
    real radius;
    real angle;
    if (has_spare) begin
      has_spare = 0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * PI * uniform();
    spare = radius * $sin(angle);
    has_spare = 1;
    return radius * $cos(angle);
  endfunction

  // CYCLE
  // The block runs in the active region of the edge, so tap still holds the
  // word of the cycle that has just ended.
  always @(posedge clk) begin
    real current;
    real target;
    real sum_state;
    real sum_mean;
    real noise;
    logic [15:0] stay_low;
    logic [15:0] rises;
    logic [15:0] falls;
    logic [15:0] stay_high;

    if (!loaded) $fatal(1, "clock edge at %t before the model parameters were read", $realtime);
    if ((^tap) === 1'bx) $fatal(1, "tap holds an unknown bit at %t: %b", $realtime, tap);
    if (!started) previous = tap;

    // TAP CURRENT
    current = static_table[{1'b0, tap[7:0]}] + static_table[{1'b1, tap[15:8]}];

    // CHARGES BY OLD AND NEW BIT
    // Every tap passes through both-on in every cycle, so a tap that holds its bit
    // has a charge as well.
    stay_low = ~previous & ~tap;
    rises = ~previous & tap;
    falls = previous & ~tap;
    stay_high = previous & tap;
    current += table_00[{1'b0, stay_low[7:0]}] + table_00[{1'b1, stay_low[15:8]}]
             + table_01[{1'b0, rises[7:0]}] + table_01[{1'b1, rises[15:8]}]
             + table_10[{1'b0, falls[7:0]}] + table_10[{1'b1, falls[15:8]}]
             + table_11[{1'b0, stay_high[7:0]}] + table_11[{1'b1, stay_high[15:8]}];

    // FILTER
    sum_state = 0.0;
    sum_mean = 0.0;
    for (int j = 0; j < pole_count; j++) begin
      target = residue[j] * transresistance * current;
      if (!started) state[j] = target;
      sum_mean += target + (state[j] - target) * mean_weight[j];
      state[j] = decay[j] * state[j] + (1.0 - decay[j]) * target;
      sum_state += state[j];
    end

    // NOISE
    noise = sigma * gaussian();

    vout = offset + sum_state + noise;
    vmean = offset + sum_mean + noise;
    previous = tap;
    started = 1;
  end

endmodule
