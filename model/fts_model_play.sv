// Plays a recorded tap stream through the DAC model.
`timescale 1ns / 1ps

module fts_model_play;

  logic        clk = 1'b0;
  logic [15:0] tap;
  real         vout;
  real         vmean;

  string       tap_path;
  string       out_path;
  string       line;
  logic [15:0] words[$];
  logic [15:0] word;
  int          handle;
  int          line_number;

  fts_dac_model dac (
    .clk   (clk),
    .tap   (tap),
    .vout  (vout),
    .vmean (vmean)
  );

  // TAP FILE
  // Every line must be exactly four hex digits, so a truncated or shifted word is an error.
  task automatic read_taps();
    handle = $fopen(tap_path, "r");
    if (handle == 0) $fatal(1, "cannot open tap stream %s", tap_path);
    line_number = 0;
    while ($fgets(line, handle) > 0) begin
      line_number++;
      while (line.len() > 0 && (line[line.len() - 1] == 8'd10 || line[line.len() - 1] == 8'd13))
        line = line.substr(0, line.len() - 2);
      if (line.len() != 4) $fatal(1, "%s:%0d: expected four hex digits, got '%s'", tap_path, line_number, line);
      for (int index = 0; index < 4; index++)
        if (!((line[index] >= "0" && line[index] <= "9") || (line[index] >= "a" && line[index] <= "f")
              || (line[index] >= "A" && line[index] <= "F")))
          $fatal(1, "%s:%0d: expected four hex digits, got '%s'", tap_path, line_number, line);
      word = line.atohex();
      words.push_back(word);
    end
    $fclose(handle);
    if (words.size() == 0) $fatal(1, "%s holds no tap word", tap_path);
  endtask

  initial begin
    real half_period;

    if (!$value$plusargs("taps=%s", tap_path)) $fatal(1, "no +taps=PATH given");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out=PATH given");
    read_taps();
    handle = $fopen(out_path, "w");
    if (handle == 0) $fatal(1, "cannot write %s", out_path);

    wait (dac.loaded);
    half_period = dac.period * 0.5e9;
    tap = words[0];

    // RUN
    // Line n of the output belongs to the cycle that held word n.
    for (int n = 0; n < words.size(); n++) begin
      #(half_period) clk = 1'b1;
      if (n + 1 < words.size()) tap <= words[n + 1];
      #(half_period) clk = 1'b0;
      $fwrite(handle, "%.9e %.9e\n", vout, vmean);
    end
    $fclose(handle);
    $finish;
  end

endmodule
