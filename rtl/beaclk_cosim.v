// Single-vector wrapper of the clock controller in its test mode, for the transistor loop.
module beaclk_cosim (
  input  wire [31:0] in,
  output wire [15:0] out
);

  wire [7:0] unused_rdata;
  wire       unused_lock;
  wire       unused_lor;
  wire       unused_cal_fail;

  // clk_div also clocks the modulator, since the transistor decks have no ring/4 tap.
  beaclk_ctrl u_ctrl (
    .clk_ref     (in[31]),
    .clk_div     (in[30]),
    .clk_mod     (in[30]),
    .rst_n       (in[29]),
    .d_main      (in[28]),
    .d_pol       (in[27]),
    .reg_addr    (4'd0),
    .reg_wdata   (8'd0),
    .reg_we      (1'b0),
    .reg_rdata   (unused_rdata),
    .test_preset (in[26]),
    .test_out_en (in[25]),
    .test_gear   (in[24:23]),
    .test_gain   (in[22:19]),
    .test_band   (in[18:14]),
    .test_fine   (in[13:7]),
    .test_frac   (in[6:2]),
    .test_pw     (in[1:0]),
    .inj_en      (out[15]),
    .out_en      (out[14]),
    .band        (out[13:9]),
    .fine        (out[8:2]),
    .pw          (out[1:0]),
    .lock        (unused_lock),
    .lor         (unused_lor),
    .cal_fail    (unused_cal_fail)
  );

endmodule
