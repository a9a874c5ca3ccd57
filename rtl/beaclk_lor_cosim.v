// Single-vector wrapper of the clock controller started in lock, for the loss-of-reference run.
module beaclk_lor_cosim (
  input  wire [31:0] in,
  output wire [17:0] out
);

  wire [7:0] unused_rdata;
  wire       unused_cal_fail;

  // The input vector is the loop wrapper's. test_out_en has no effect here,
  // since the gate follows the lock path.
  beaclk_ctrl #(.START_LOCKED(1'b1)) u_ctrl (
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
    .inj_en      (out[17]),
    .out_en      (out[16]),
    .band        (out[15:11]),
    .fine        (out[10:4]),
    .pw          (out[3:2]),
    .lock        (out[1]),
    .lor         (out[0]),
    .cal_fail    (unused_cal_fail)
  );

endmodule
