// Lock detection on detector balance and clk_div count over the last 64 cycles.
module lock_detect
  import beaclk_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 run,
  input  logic                 settled,        // FTL past its acquisition gears
  input  logic                 valid,
  input  logic                 early,
  input  logic [4:0]           ndiv,
  input  logic [TICK_BITS-1:0] ticks,
  output logic                 lock,
  output logic                 count_ok
);

  // The 64-cycle window slides in blocks of 8, so lock is tested every 8 cycles.
  localparam int BLOCK  = 8;
  localparam int BLOCKS = 8;
  localparam int WINDOW = BLOCK * BLOCKS;

  logic [2:0]           cycle;
  logic [3:0]           filled;
  logic [3:0]           block_early;
  logic [3:0]           block_late;
  logic [3:0]           early_history [BLOCKS-1];
  logic [3:0]           late_history  [BLOCKS-1];
  logic [TICK_BITS-1:0] tick_history  [BLOCKS];
  logic [3:0]           early_block;
  logic [3:0]           late_block;
  logic [6:0]           early_sum;
  logic [6:0]           late_sum;
  logic [6:0]           balance;
  logic [TICK_BITS-1:0] count;
  logic [TICK_BITS-1:0] target;
  logic [TICK_BITS-1:0] count_error;
  logic                 block_end;
  logic                 full;
  logic                 pass;
  logic                 miss;
  logic                 missed;

  assign block_end = run && cycle == 3'(BLOCK - 1);
  assign full      = filled == 4'(BLOCKS - 1);

  // WINDOW SUMS
  // The block that ends in this cycle is added with its last decision.
  assign early_block = block_early + 4'(valid && early);
  assign late_block  = block_late + 4'(valid && !early);

  always_comb begin
    early_sum = 7'(early_block);
    late_sum  = 7'(late_block);
    for (int i = 0; i < BLOCKS - 1; i++) begin
      early_sum = early_sum + 7'(early_history[i]);
      late_sum  = late_sum + 7'(late_history[i]);
    end
  end

  assign balance     = (early_sum > late_sum) ? early_sum - late_sum : late_sum - early_sum;
  assign count       = ticks - tick_history[BLOCKS-1];
  assign target      = TICK_BITS'({ndiv, 4'b0000});
  assign count_error = (count > target) ? count - target : target - count;

  // The window runs on from the search, so lock also waits for 64 decisions in it.
  assign pass = full && settled && early_sum + late_sum == 7'(WINDOW) && balance <= 7'(LOCK_BALANCE)
                && count_error <= TICK_BITS'(LOCK_COUNT_ERR);
  assign miss = balance > 7'(UNLOCK_BALANCE) || count_error > TICK_BITS'(UNLOCK_COUNT_ERR);

  // BLOCKS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycle       <= '0;
      filled      <= '0;
      block_early <= '0;
      block_late  <= '0;
      for (int i = 0; i < BLOCKS - 1; i++) begin
        early_history[i] <= '0;
        late_history[i]  <= '0;
      end
      for (int i = 0; i < BLOCKS; i++)
        tick_history[i] <= '0;
    end else if (!run) begin
      cycle       <= '0;
      filled      <= '0;
      block_early <= '0;
      block_late  <= '0;
      for (int i = 0; i < BLOCKS - 1; i++) begin
        early_history[i] <= '0;
        late_history[i]  <= '0;
      end
      for (int i = 0; i < BLOCKS; i++)
        tick_history[i] <= ticks;
    end else begin
      cycle <= cycle + 3'd1;
      if (block_end) begin
        block_early      <= '0;
        block_late       <= '0;
        early_history[0] <= early_block;
        late_history[0]  <= late_block;
        for (int i = 1; i < BLOCKS - 1; i++) begin
          early_history[i] <= early_history[i-1];
          late_history[i]  <= late_history[i-1];
        end
        tick_history[0] <= ticks;
        for (int i = 1; i < BLOCKS; i++)
          tick_history[i] <= tick_history[i-1];
        if (!full)
          filled <= filled + 4'd1;
      end else begin
        block_early <= early_block;
        block_late  <= late_block;
      end
    end

  // LOCK WITH HYSTERESIS
  // Lock drops on two windows in a row that miss the wider limits.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lock     <= 1'b0;
      missed   <= 1'b0;
      count_ok <= 1'b0;
    end else if (!run) begin
      lock     <= 1'b0;
      missed   <= 1'b0;
      count_ok <= 1'b0;
    end else if (block_end) begin
      count_ok <= full && count_error <= TICK_BITS'(LOCK_COUNT_ERR);
      missed   <= miss;
      if (!lock && pass)
        lock <= 1'b1;
      else if (lock && miss && missed)
        lock <= 1'b0;
    end

endmodule
