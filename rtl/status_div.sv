// Status outputs and output-gate enable in the clk_div domain.
module status_div (
  input  logic clk_div,
  input  logic rst_n,
  input  logic lock_ref,             // lock detector, clk_ref domain
  input  logic cal_fail_ref,
  input  logic lor,
  input  logic lor_set,
  input  logic test_preset,
  input  logic test_out_en,
  output logic lock,
  output logic out_en,
  output logic cal_fail
);

  logic lock_sync;
  logic lock_last;
  logic force_sync;

  sync_bit u_lock     (.clk(clk_div), .rst_n(rst_n), .d(lock_ref), .q(lock_sync));
  sync_bit u_cal_fail (.clk(clk_div), .rst_n(rst_n), .d(cal_fail_ref), .q(cal_fail));
  sync_bit u_force    (.clk(clk_div), .rst_n(rst_n), .d(test_out_en), .q(force_sync));

  // LOCK
  // Lock is taken only from a rising edge of the detector's flag, so a flag
  // left high in a stopped clk_ref domain cannot reopen the gate after lor.
  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) begin
      lock_last <= 1'b0;
      lock      <= 1'b0;
    end else begin
      lock_last <= lock_sync;
      if (lor || lor_set || !lock_sync)
        lock <= 1'b0;
      else if (!lock_last)
        lock <= 1'b1;
    end

  // GATE ENABLE
  // out_en is asynchronous to the output gate, which retimes it on a ring phase.
  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n)
      out_en <= 1'b0;
    else
      out_en <= test_preset ? force_sync : (lock && !lor && !lor_set);

endmodule
