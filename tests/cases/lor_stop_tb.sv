// Icarus run of the loss-of-reference wrapper: start in lock, stop the reference for eight edges, return it.
`timescale 1ns / 1ps

module lor_stop_tb #(
  parameter int NDIV = 16
);

  localparam real REF_PERIOD = 4.0;
  localparam real DIV_PERIOD = REF_PERIOD * 8.0 / NDIV;
  localparam real MOD_PERIOD = REF_PERIOD * 4.0 / NDIV;
  localparam real FIRST_EDGE = 1.6;
  localparam int  LAST_EDGE  = 7;          // edges 0 to 7 arrive
  localparam int  MISSED     = 8;
  localparam real SHIFT      = REF_PERIOD / NDIV / 2.0;  // half a ring period
  localparam real STOP       = 90.0;

  logic        clk_ref = 1'b0;
  logic        clk_div = 1'b0;
  logic        clk_mod = 1'b0;
  logic        rst_n = 1'b1;
  logic        d_main = 1'b0;
  logic [40:0] in;
  logic [23:0] out;
  logic        inj_en;
  logic        out_en;
  logic        lock;
  logic        lor;

  // STRAPS
  // test preset, gear 1, gain 9, band 10, fine 64, fraction 0, pulse width 0, strobe trim 32,
  // neither lock start nor long skip period
  assign in = {clk_ref, clk_div, clk_mod, rst_n, d_main, ~d_main, 1'b1, 1'b0, 2'd1, 4'd9, 5'd10, 7'd64, 5'd0, 2'd0, 6'd32, 2'b00};
  assign inj_en = out[23];
  assign out_en = out[22];
  assign lock   = out[1];
  assign lor    = out[0];

  beaclk_lor_cosim #(.NDIV(NDIV)) dut (.in_head(in[40:32]), .in(in[31:0]), .out(out));

  // CLOCKS
  // clk_div and clk_mod rise together, as from the prescaler.
  initial begin
    #0.3;
    forever #(DIV_PERIOD / 2) clk_div = ~clk_div;
  end

  initial begin
    #0.3;
    forever #(MOD_PERIOD / 2) clk_mod = ~clk_mod;
  end

  always @(posedge clk_ref) d_main <= ~d_main;

  initial begin
    #(FIRST_EDGE);
    for (int k = 0; k <= LAST_EDGE; k++) begin
      clk_ref = 1'b1;
      $display("ref %0.3f", $realtime);
      #(REF_PERIOD / 2) clk_ref = 1'b0;
      #(REF_PERIOD / 2);
    end
    #(MISSED * REF_PERIOD + SHIFT);
    forever begin
      clk_ref = 1'b1;
      $display("ref %0.3f", $realtime);
      #(REF_PERIOD / 2) clk_ref = 1'b0;
      #(REF_PERIOD / 2);
    end
  end

  // RESET
  initial begin
    #0.01 rst_n = 1'b0;
    #1.51 rst_n = 1'b1;
  end

  // EVENTS
  always @(inj_en) $display("inj_en %0d %0.3f", inj_en, $realtime);
  always @(out_en) $display("out_en %0d %0.3f", out_en, $realtime);
  always @(lock)   $display("lock %0d %0.3f", lock, $realtime);
  always @(lor)    $display("lor %0d %0.3f", lor, $realtime);

  initial begin
    #(STOP);
    $display("end %0.3f", $realtime);
    $finish;
  end

endmodule
