// Settle pulse after reset and after every change of the trim code.
module fts_settle #(
  parameter int SETTLE_CYCLES = 2 ** 14
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [5:0] trim,
  output logic       settle
);

  localparam int WIDTH = $clog2(SETTLE_CYCLES + 1);
  localparam logic [WIDTH-1:0] LAST = WIDTH'(SETTLE_CYCLES - 1);

  logic [5:0]       trim_meta, trim_sync, trim_last;
  logic [1:0]       primed;
  logic [WIDTH-1:0] count;
  logic             trim_changed;

  // TRIM CHANGE DETECTION
  // The trim pins are asynchronous, so they pass two flops first. The compare
  // waits until the chain holds real samples, or reset would look like a change.
  assign trim_changed = (primed == 2'd3) && (trim_sync != trim_last);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim_meta <= '0;
      trim_sync <= '0;
      trim_last <= '0;
      primed    <= '0;
      count     <= '0;
      settle    <= 1'b1;
    end else begin
      trim_meta <= trim;
      trim_sync <= trim_meta;
      trim_last <= trim_sync;
      if (primed != 2'd3)
        primed <= primed + 2'd1;

      if (trim_changed) begin
        count  <= '0;
        settle <= 1'b1;
      end else if (settle) begin
        count  <= count + 1'b1;
        settle <= (count != LAST);
      end
    end
  end

endmodule
