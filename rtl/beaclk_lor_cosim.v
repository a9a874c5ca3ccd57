// Single-vector wrapper of the clock controller started in lock, for the loss-of-reference run.
module beaclk_lor_cosim (
  input  wire [38:0] in,
  output wire [24:0] out
);

  wire [7:0] unused_rdata;
  wire       unused_cal_fail;

  // The input vector is the loop wrapper's. test_out_en has no effect here,
  // since the gate follows the lock path.
  beaclk_ctrl #(.START_LOCKED(1'b1)) u_ctrl (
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
    .inj_en      (out[24]),
    .out_en      (out[23]),
    .band        (out[22:18]),
    .fine        (out[17:11]),
    .pw          (out[10:9]),
    .trim        (out[8:2]),
    .lock        (out[1]),
    .lor         (out[0]),
    .cal_fail    (unused_cal_fail)
  );

endmodule
