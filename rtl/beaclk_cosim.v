// Single-vector wrapper of the clock controller in its test mode, for the transistor loop.
module beaclk_cosim (
  input  wire [38:0] in,
  output wire [22:0] out
);

  wire [7:0] unused_rdata;
  wire       unused_lock;
  wire       unused_lor;
  wire       unused_cal_fail;

  // clk_div also clocks the modulator, since the transistor decks have no ring/4 tap.
  beaclk_ctrl u_ctrl (
    .clk_ref     (in[38]),
    .clk_div     (in[37]),
    .clk_mod     (in[37]),
    .rst_n       (in[36]),
    .d_main      (in[35]),
    .d_pol       (in[34]),
    .reg_addr    (4'd0),
    .reg_wdata   (8'd0),
    .reg_we      (1'b0),
    .reg_rdata   (unused_rdata),
    .test_preset (in[33]),
    .test_out_en (in[32]),
    .test_gear   (in[31:30]),
    .test_gain   (in[29:26]),
    .test_band   (in[25:21]),
    .test_fine   (in[20:14]),
    .test_frac   (in[13:9]),
    .test_pw     (in[8:7]),
    .test_trim   (in[6:0]),
    .inj_en      (out[22]),
    .out_en      (out[21]),
    .band        (out[20:16]),
    .fine        (out[15:9]),
    .pw          (out[8:7]),
    .trim        (out[6:0]),
    .lock        (unused_lock),
    .lor         (unused_lor),
    .cal_fail    (unused_cal_fail)
  );

endmodule
