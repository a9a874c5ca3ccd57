// Injection skip pattern and the kinds of detector decision.
module skip_pattern
  import beaclk_pkg::*;
(
  input  logic clk_ref,
  input  logic rst_n,              // unsynchronised reset
  input  logic rst_ref_n,
  input  logic inject,             // injection wanted, apart from the skipped edges
  input  logic block,              // watchdog hold or synchronised reset, asynchronous clear
  input  logic test_preset,        // static strap: inj_en resets high
  input  logic long_wanted,        // M = 16, else M = 4
  input  logic valid,              // decision of the last edge, with injection running
  input  logic early,
  output logic inj_en,
  output logic long_period,        // the present pattern has M = 16
  output logic gap_valid,
  output logic ordinary_valid,
  output logic pair_valid          // a gap decision that differs from the ordinary one before it
);

  logic [SLOT_BITS-1:0] slot;
  logic [SLOT_BITS-1:0] last_slot;
  logic                 wrap;
  logic                 before_gap;
  logic                 before_valid;

  // SLOT COUNTER
  // slot is the pattern position of the edge that has just passed. It counts
  // from the release of rst_n itself, not of the synchronised reset, so that in
  // test mode the skipped edges are the 2nd, 6th, 10th and so on rising edges of
  // clk_ref after rst_n rises. A release that meets a clock edge moves the
  // pattern by one edge and corrupts nothing, since only bit 0 changes first.
  assign last_slot = long_period ? SLOT_BITS'(15) : SLOT_BITS'(3);
  assign wrap      = slot == last_slot;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      slot        <= SLOT_BITS'(SLOT_RESET);
      long_period <= 1'b0;
    end else begin
      slot <= wrap ? '0 : slot + 1'b1;
      if (wrap)
        long_period <= long_wanted;
    end

  // INJECTION ENABLE
  // One flop on the falling edge of clk_ref, half a period before the edge
  // that launches the pulse. The watchdog's hold, and the reset outside test
  // mode, clear it asynchronously, and no other clock domain reaches its input.
  // rst_n loads the strap itself, so that inj_en is defined in reset in every
  // mode, high in test mode where the presets inject from the start.
`ifdef SYNTHESIS
  logic inj_load;

  assign inj_load = !rst_n || block;

  // The synthesis front end takes one asynchronous load a flop, so synthesis
  // reads the two controls as one load whose value keeps the reset first.
  // Simulation keeps both edges, which a shared load would miss.
  always_ff @(negedge clk_ref or posedge inj_load)
    if (inj_load)
      inj_en <= !rst_n && test_preset;
    else
      inj_en <= inject && !wrap;
`else
  always_ff @(negedge clk_ref or negedge rst_n or posedge block)
    if (!rst_n)
      inj_en <= test_preset;
    else if (block)
      inj_en <= 1'b0;
    else
      inj_en <= inject && !wrap;
`endif

  // DECISION KINDS
  // A decision is read one edge after its own, when slot still holds its place.
  assign gap_valid      = valid && slot == SLOT_BITS'(1);
  assign ordinary_valid = valid && slot > SLOT_BITS'(1);

  // ORDINARY DECISION BEFORE THE GAP
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      before_gap   <= 1'b0;
      before_valid <= 1'b0;
    end else if (wrap) begin
      before_gap   <= early;
      before_valid <= ordinary_valid;
    end

  assign pair_valid = gap_valid && before_valid && early != before_gap;

endmodule
