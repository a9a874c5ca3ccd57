// Single-vector wrapper of the clock controller started in lock, for the loss-of-reference run.
module beaclk_lor_cosim (
  input  wire [37:0] in,
  output wire [23:0] out
);

  wire [7:0] unused_rdata;
  wire       unused_cal_fail;

  // The input vector is the loop wrapper's. test_out_en has no effect here,
  // since the gate follows the lock path.
  beaclk_ctrl #(.START_LOCKED(1'b1)) u_ctrl (
    .clk_ref     (in[37]),
    .clk_div     (in[36]),
    .clk_mod     (in[36]),
    .rst_n       (in[35]),
    .d_main      (in[34]),
    .d_pol       (in[33]),
    .reg_addr    (4'd0),
    .reg_wdata   (8'd0),
    .reg_we      (1'b0),
    .reg_rdata   (unused_rdata),
    .test_preset (in[32]),
    .test_out_en (in[31]),
    .test_gear   (in[30:29]),
    .test_gain   (in[28:25]),
    .test_band   (in[24:20]),
    .test_fine   (in[19:13]),
    .test_frac   (in[12:8]),
    .test_pw     (in[7:6]),
    .test_trim   (in[5:0]),
    .inj_en      (out[23]),
    .out_en      (out[22]),
    .band        (out[21:17]),
    .fine        (out[16:10]),
    .pw          (out[9:8]),
    .trim        (out[7:2]),
    .lock        (out[1]),
    .lor         (out[0]),
    .cal_fail    (unused_cal_fail)
  );

endmodule
