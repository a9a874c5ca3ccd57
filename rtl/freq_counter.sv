// Both-edge count of clk_div, read in the clk_ref domain.
module freq_counter
  import beaclk_pkg::*;
(
  input  logic                 clk_div,
  input  logic                 rst_div_n,
  input  logic                 clk_ref,
  input  logic                 rst_ref_n,
  output logic [TICK_BITS-1:0] ticks      // running count, modulo 2^TICK_BITS
);

  logic [TICK_BITS-1:0] rise_count;
  logic [TICK_BITS-1:0] fall_count;
  logic [TICK_BITS-1:0] rise_gray;
  logic [TICK_BITS-1:0] fall_gray;
  logic [TICK_BITS-1:0] rise_next;
  logic [TICK_BITS-1:0] fall_next;
  logic [TICK_BITS-1:0] rise_meta;
  logic [TICK_BITS-1:0] fall_meta;
  logic [TICK_BITS-1:0] rise_sync;
  logic [TICK_BITS-1:0] fall_sync;
  logic [TICK_BITS-1:0] rise_bin;
  logic [TICK_BITS-1:0] fall_bin;

  // EDGE COUNTERS
  // Each edge keeps its own Gray counter, so that only one bit of either
  // changes at a time and the clk_ref side samples a value that was true.
  assign rise_next = rise_count + 1'b1;
  assign fall_next = fall_count + 1'b1;

  always_ff @(posedge clk_div or negedge rst_div_n)
    if (!rst_div_n) begin
      rise_count <= '0;
      rise_gray  <= '0;
    end else begin
      rise_count <= rise_next;
      rise_gray  <= rise_next ^ (rise_next >> 1);
    end

  always_ff @(negedge clk_div or negedge rst_div_n)
    if (!rst_div_n) begin
      fall_count <= '0;
      fall_gray  <= '0;
    end else begin
      fall_count <= fall_next;
      fall_gray  <= fall_next ^ (fall_next >> 1);
    end

  // CROSSING TO CLK_REF
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      rise_meta <= '0;
      fall_meta <= '0;
      rise_sync <= '0;
      fall_sync <= '0;
    end else begin
      rise_meta <= rise_gray;
      fall_meta <= fall_gray;
      rise_sync <= rise_meta;
      fall_sync <= fall_meta;
    end

  // GRAY TO BINARY
  always_comb
    for (int i = 0; i < TICK_BITS; i++) begin
      rise_bin[i] = ^(rise_sync >> i);
      fall_bin[i] = ^(fall_sync >> i);
    end

  assign ticks = rise_bin + fall_bin;

endmodule
