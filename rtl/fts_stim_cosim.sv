// Stimulus logic with its settings fixed at compile time, for d_cosim in ngspice.
// The benches drive the static trim lines themselves, so trim_on stays inside.
`timescale 1ns / 1ps

module fts_stim_cosim #(
  parameter int MODE           = 0,
  parameter int DC_LEVEL       = 0,
  parameter int RAMP_STEP      = 0,
  parameter int SINE_STEP      = 0,
  parameter int SINE_AMPLITUDE = 0,
  parameter int PATTERN        = 0,
  parameter int SETTLE_CYCLES  = 2 ** 14
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  trim,
  output logic [15:0] tap,
  output logic        settle
);

  fts_stim #(.SETTLE_CYCLES(SETTLE_CYCLES)) stim (
    .clk            (clk),
    .rst_n          (rst_n),
    .mode           (2'(MODE)),
    .dc_level       (16'(DC_LEVEL)),
    .ramp_step      (16'(RAMP_STEP)),
    .sine_step      (24'(SINE_STEP)),
    .sine_amplitude (16'(SINE_AMPLITUDE)),
    .pattern        (4'(PATTERN)),
    .trim           (trim),
    .tap            (tap),
    .settle         (settle),
    .trim_on        ()
  );

endmodule
