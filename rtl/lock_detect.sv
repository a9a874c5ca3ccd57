// Lock detection on gap and ordinary decision balance, slips and the clk_div count.
module lock_detect
  import beaclk_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 run,
  input  logic                 discard,        // the count holds an overdue reference edge
  input  logic                 settled,        // FTL in its 1/64 LSB gear or later, trim past its first gear
  input  logic                 gap_valid,
  input  logic                 step_valid,     // a gap decision that the FTL steps on
  input  logic                 ordinary_valid,
  input  logic                 early,
  input  logic                 slip,
  input  logic [4:0]           ndiv,
  input  logic [TICK_BITS-1:0] ticks,
  output logic                 lock,
  output logic                 count_ok,
  output logic                 count_far,      // a block end with the count more than one off
  output logic                 count_fast      // the count is above target
);

  // The count window slides in blocks of 8, so the count is tested every 8 cycles.
  localparam int BLOCK  = 8;
  localparam int BLOCKS = 8;

  logic [2:0]                   cycle;
  logic [3:0]                   filled;
  logic [TICK_BITS-1:0]         tick_history [BLOCKS];
  logic [TICK_BITS-1:0]         count;
  logic [TICK_BITS-1:0]         target;
  logic [TICK_BITS-1:0]         count_error;
  logic                         block_end;
  logic                         full;
  logic [GAP_WINDOW-1:0]        gap_history;
  logic [4:0]                   gap_seen;
  logic [GAP_WINDOW-1:0]        step_history;
  logic [4:0]                   step_seen;
  logic [4:0]                   step_early;
  logic [ORDINARY_WINDOW-1:0]   ordinary_history;
  logic [5:0]                   ordinary_seen;
  logic [6:0]                   quiet;
  logic [4:0]                   gap_early;
  logic [5:0]                   ordinary_early;
  logic [5:0]                   gap_balance;
  logic [5:0]                   step_balance;
  logic [6:0]                   ordinary_balance;
  logic                         pass;
  logic                         restart;

  // An overdue reference edge throws away the count and the decisions, and
  // drops lock, which then needs whole windows again.
  assign restart = !run || discard;

  // DECISION WINDOWS
  // The last 16 gap decisions, the last 16 that the FTL stepped on, the last
  // 32 ordinary decisions, and the cycles since the last slip.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gap_history      <= '0;
      gap_seen         <= '0;
      step_history     <= '0;
      step_seen        <= '0;
      ordinary_history <= '0;
      ordinary_seen    <= '0;
      quiet            <= '0;
    end else if (restart) begin
      gap_history      <= '0;
      gap_seen         <= '0;
      step_history     <= '0;
      step_seen        <= '0;
      ordinary_history <= '0;
      ordinary_seen    <= '0;
      quiet            <= '0;
    end else begin
      if (gap_valid) begin
        gap_history <= {gap_history[GAP_WINDOW-2:0], early};
        if (gap_seen != 5'(GAP_WINDOW))
          gap_seen <= gap_seen + 5'd1;
      end
      if (step_valid) begin
        step_history <= {step_history[GAP_WINDOW-2:0], early};
        if (step_seen != 5'(GAP_WINDOW))
          step_seen <= step_seen + 5'd1;
      end
      if (ordinary_valid) begin
        ordinary_history <= {ordinary_history[ORDINARY_WINDOW-2:0], early};
        if (ordinary_seen != 6'(ORDINARY_WINDOW))
          ordinary_seen <= ordinary_seen + 6'd1;
      end
      if (slip)
        quiet <= '0;
      else if (quiet != 7'(QUIET_CYCLES))
        quiet <= quiet + 7'd1;
    end

  always_comb begin
    gap_early  = '0;
    step_early = '0;
    for (int i = 0; i < GAP_WINDOW; i++) begin
      gap_early  = gap_early + 5'(gap_history[i]);
      step_early = step_early + 5'(step_history[i]);
    end
    ordinary_early = '0;
    for (int i = 0; i < ORDINARY_WINDOW; i++)
      ordinary_early = ordinary_early + 6'(ordinary_history[i]);
  end

  // |early - late| of each window
  assign gap_balance      = ({gap_early, 1'b0} > 6'(GAP_WINDOW)) ? {gap_early, 1'b0} - 6'(GAP_WINDOW)
                                                                 : 6'(GAP_WINDOW) - {gap_early, 1'b0};
  assign step_balance     = ({step_early, 1'b0} > 6'(GAP_WINDOW)) ? {step_early, 1'b0} - 6'(GAP_WINDOW)
                                                                   : 6'(GAP_WINDOW) - {step_early, 1'b0};
  assign ordinary_balance = ({ordinary_early, 1'b0} > 7'(ORDINARY_WINDOW))
                            ? {ordinary_early, 1'b0} - 7'(ORDINARY_WINDOW)
                            : 7'(ORDINARY_WINDOW) - {ordinary_early, 1'b0};

  // COUNT
  assign block_end   = !restart && cycle == 3'(BLOCK - 1);
  assign full        = filled == 4'(BLOCKS - 1);
  assign count       = ticks - tick_history[BLOCKS-1];
  assign target      = TICK_BITS'({ndiv, 4'b0000});
  assign count_error = (count > target) ? count - target : target - count;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycle  <= '0;
      filled <= '0;
      for (int i = 0; i < BLOCKS; i++)
        tick_history[i] <= '0;
    end else if (restart) begin
      cycle  <= '0;
      filled <= '0;
      for (int i = 0; i < BLOCKS; i++)
        tick_history[i] <= ticks;
    end else begin
      cycle <= cycle + 3'd1;
      if (block_end) begin
        tick_history[0] <= ticks;
        for (int i = 1; i < BLOCKS; i++)
          tick_history[i] <= tick_history[i-1];
        if (!full)
          filled <= filled + 4'd1;
      end
    end

  assign count_far  = block_end && full && count_error > TICK_BITS'(LOCK_COUNT_ERR);
  assign count_fast = count > target;

  // LOCK WITH HYSTERESIS
  // Lock is tested at the end of each count block. It drops at once on a
  // slip, and at a block end on a count more than two off. The decisions gate
  // the assertion only. In lock the ordinary ones read the trim's lag and the
  // gap ones the FTL's, and a temperature ramp leans either for a whole window
  // while the ring holds its lock point.
  // Lock also waits for the FTL's last 16 steps to balance, so that it never
  // asserts while the FTL is still slewing.
  assign pass = full && settled && quiet == 7'(QUIET_CYCLES) && !slip
                && gap_seen == 5'(GAP_WINDOW) && gap_balance <= 6'(GAP_LOCK_BALANCE)
                && step_seen == 5'(GAP_WINDOW) && step_balance <= 6'(GAP_LOCK_BALANCE)
                && ordinary_seen == 6'(ORDINARY_WINDOW) && ordinary_balance <= 7'(ORDINARY_LOCK_BALANCE)
                && count_error <= TICK_BITS'(LOCK_COUNT_ERR);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lock     <= 1'b0;
      count_ok <= 1'b0;
    end else if (restart) begin
      lock     <= 1'b0;
      count_ok <= 1'b0;
    end else begin
      if (block_end)
        count_ok <= full && count_error <= TICK_BITS'(LOCK_COUNT_ERR);
      if (lock && (slip || (block_end && count_error > TICK_BITS'(UNLOCK_COUNT_ERR))))
        lock <= 1'b0;
      else if (!lock && block_end && pass)
        lock <= 1'b1;
    end

endmodule
