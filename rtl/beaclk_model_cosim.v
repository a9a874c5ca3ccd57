// Single-vector wrapper of the clock controller for the behavioural loop model.
// in[10:0] = clk_ref clk_div clk_mod rst_n d_main d_pol ndiv[4:0]; out[24:0] = inj_en out_en band[4:0] fine[6:0] pw[1:0] lock lor cal_fail trim[5:0]
module beaclk_model_cosim (
  input  wire [10:0] in,
  output wire [24:0] out
);

  wire       clk_ref = in[10];
  wire       rst_n   = in[7];
  wire       rst_ref_n;
  reg        written;
  wire [7:0] unused_rdata;

  // NDIV STRAP
  // The strap is written once after reset, as a register write would be.
  sync_bit u_rst (.clk(clk_ref), .rst_n(rst_n), .d(1'b1), .q(rst_ref_n));

  always @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n)
      written <= 1'b0;
    else
      written <= 1'b1;

  beaclk_ctrl u_ctrl (
    .clk_ref     (clk_ref),
    .clk_div     (in[9]),
    .clk_mod     (in[8]),
    .rst_n       (rst_n),
    .d_main      (in[6]),
    .d_pol       (in[5]),
    .reg_addr    (4'd1),
    .reg_wdata   ({3'd0, in[4:0]}),
    .reg_we      (!written),
    .reg_rdata   (unused_rdata),
    .test_preset (1'b0),
    .test_out_en (1'b0),
    .test_gear   (2'd0),
    .test_gain   (4'd0),
    .test_band   (5'd0),
    .test_fine   (7'd0),
    .test_frac   (5'd0),
    .test_pw     (2'd0),
    .test_trim   (6'd0),
    .test_lock   (1'b0),
    .test_long   (1'b0),
    .inj_en      (out[24]),
    .out_en      (out[23]),
    .band        (out[22:18]),
    .fine        (out[17:11]),
    .pw          (out[10:9]),
    .lock        (out[8]),
    .lor         (out[7]),
    .cal_fail    (out[6]),
    .trim        (out[5:0])
  );

endmodule
