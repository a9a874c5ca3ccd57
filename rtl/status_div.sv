// Status outputs and output-gate enable in the clk_div domain.
module status_div (
  input  logic clk_div,
  input  logic rst_n,
  input  logic lock_ref,             // lock detector, clk_ref domain
  input  logic cal_fail_ref,
  input  logic close_ref,            // clk_ref side asks for the gate closed
  input  logic lor,
  input  logic lor_set,
  input  logic gate_hold,            // injection watchdog, asynchronous clear
  input  logic test_preset,
  input  logic test_out_en,
  output logic lock,
  output logic out_en,
  output logic cal_fail,
  output logic closed                // out_en low with the close asked for
);

  logic lock_sync;
  logic lock_last;
  logic force_sync;
  logic close_sync;
  logic gate_clear;

  sync_bit u_lock     (.clk(clk_div), .rst_n(rst_n), .d(lock_ref), .q(lock_sync));
  sync_bit u_cal_fail (.clk(clk_div), .rst_n(rst_n), .d(cal_fail_ref), .q(cal_fail));
  sync_bit u_force    (.clk(clk_div), .rst_n(rst_n), .d(test_out_en), .q(force_sync));
  sync_bit u_close    (.clk(clk_div), .rst_n(rst_n), .d(close_ref), .q(close_sync));

  // LOCK
  // Lock is taken only from a rising edge of the detector's flag, so a flag
  // left high in a stopped clk_ref domain cannot reopen the gate after lor or
  // an overdue reference edge.
  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n)
      lock_last <= 1'b0;
    else
      lock_last <= lock_sync;

  // The reset and the watchdog's hold share one clear, since the synthesis
  // front end takes one asynchronous load a flop.
  assign gate_clear = !rst_n || gate_hold;

  always_ff @(posedge clk_div or posedge gate_clear)
    if (gate_clear)
      lock <= 1'b0;
    else if (lor || lor_set || !lock_sync || close_sync)
      lock <= 1'b0;
    else if (!lock_last)
      lock <= 1'b1;

  // GATE ENABLE
  // out_en is asynchronous to the output gate, which retimes it on a ring phase.
  always_ff @(posedge clk_div or posedge gate_clear)
    if (gate_clear)
      out_en <= 1'b0;
    else
      out_en <= test_preset ? force_sync : (lock && !lor && !lor_set && !close_sync);

  // CLOSE ACKNOWLEDGE
  // Set one clk_div cycle after out_en has fallen, so the gate has retimed it.
  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n)
      closed <= 1'b0;
    else
      closed <= close_sync && !out_en;

endmodule
