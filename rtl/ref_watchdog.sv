// Loss-of-reference flag in the clk_div domain.
module ref_watchdog (
  input  logic       clk_div,
  input  logic       rst_n,
  input  logic       ref_toggle,       // flips on every rising clk_ref edge
  input  logic       ack,              // clk_ref side has seen lor
  input  logic [3:0] ndiv_half,        // N/2, rounded down
  output logic       lor,
  output logic       lor_set
);

  logic       toggle_sync;
  logic       toggle_last;
  logic       ack_sync;
  logic [4:0] since;
  logic [4:0] overdue_limit;
  logic [4:0] lor_limit;
  logic       overdue;
  logic       seen;

  sync_bit u_toggle (.clk(clk_div), .rst_n(rst_n), .d(ref_toggle), .q(toggle_sync));
  sync_bit u_ack    (.clk(clk_div), .rst_n(rst_n), .d(ack), .q(ack_sync));

  // LIMITS IN CLK_DIV CYCLES
  // A reference period is N/8 clk_div cycles in lock. An edge counts as
  // overdue three cycles after it was due, which leaves room for the toggle's
  // sampling, and lor follows four periods without an edge. The logic's N
  // changes only at the start of a search, so it is read here without a
  // synchroniser.
  assign overdue_limit = 5'(ndiv_half[3:2]) + 5'd2;
  assign lor_limit     = 5'(ndiv_half) - 5'd1;

  // CYCLES SINCE THE LAST EDGE
  // An edge is overdue only once one has been seen since reset. The two resets
  // are released on different clocks, and the first toggle can be missed.
  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) begin
      toggle_last <= 1'b0;
      since       <= '0;
      seen        <= 1'b0;
    end else begin
      toggle_last <= toggle_sync;
      if (toggle_sync != toggle_last) begin
        since <= '0;
        seen  <= 1'b1;
      end else if (since != '1)
        since <= since + 5'd1;
    end

  assign overdue = seen && since >= overdue_limit;
  assign lor_set = since >= lor_limit && !ack_sync;

  // FLAG
  // lor stays until the clk_ref side acknowledges it with the reference back.
  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n)
      lor <= 1'b0;
    else
      lor <= lor ? !(ack_sync && !overdue) : lor_set;

endmodule
