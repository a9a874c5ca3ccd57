// Wrapper of the clock controller started in lock, for the loss-of-reference run. The instance's
// input list is in_head then in, MSB first, one 41-bit vector as the decks see it.
module beaclk_lor_cosim #(
  parameter int NDIV = 16              // the logic's N from reset, 14 to 18
) (
  input  wire [8:0]  in_head,      // bits 40 to 32 of the list: Verilator puts this narrower port first
  input  wire [31:0] in,           // bits 31 to 0; the vlnggen shim sets bits by a 32-bit shift
  output wire [23:0] out
);

  wire [7:0] unused_rdata;
  wire       unused_cal_fail;

  // The input vector is the loop wrapper's. test_out_en has no effect here,
  // since the gate follows the lock path.
  beaclk_ctrl #(.START_LOCKED(1'b1), .NDIV_START(5'(NDIV))) u_ctrl (
    .clk_ref     (in_head[8]),
    .clk_div     (in_head[7]),
    .clk_mod     (in_head[6]),
    .rst_n       (in_head[5]),
    .d_main      (in_head[4]),
    .d_pol       (in_head[3]),
    .reg_addr    (4'd0),
    .reg_wdata   (8'd0),
    .reg_we      (1'b0),
    .reg_rdata   (unused_rdata),
    .test_preset (in_head[2]),
    .test_out_en (in_head[1]),
    .test_gear   ({in_head[0], in[31]}),
    .test_gain   (in[30:27]),
    .test_band   (in[26:22]),
    .test_fine   (in[21:15]),
    .test_frac   (in[14:10]),
    .test_pw     (in[9:8]),
    .test_trim   (in[7:2]),
    .test_lock   (in[1]),
    .test_long   (in[0]),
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
