// Strobe offset calibration with skipped injections.
module offset_cal
  import beaclk_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 run,            // calibrate: tracking, in the FTL's 1/64 LSB gear or later
  input  logic                 restart,        // a new tracking start, back to the first trim gear
  input  logic                 valid,
  input  logic                 early,
  input  logic                 ovr_en,
  input  logic [TRIM_BITS-1:0] ovr,
  input  logic                 test_preset,
  input  logic [TRIM_BITS-1:0] test_trim,
  output logic                 skip,           // injection off at the next reference edge
  output logic                 ftl_valid,      // the decision after a skipped injection
  output logic [TRIM_BITS-1:0] trim,
  output logic                 fine_gear,      // past the first trim gear
  output logic                 block_end,
  output logic                 settled,        // in the last trim gear
  output logic                 rail            // pushed against a trim rail for RAIL_CYCLES decisions
);

  localparam logic [TRIM_ACC-1:0] ACC_FULL  = '1;
  localparam logic [TRIM_ACC-1:0] ACC_RESET = {TRIM_RESET, 1'b1, {(TRIM_FRAC - 1){1'b0}}};

  logic [CAL_SKIP_SHIFT-1:0] slot;
  logic                after_gap;
  logic                decide;
  logic [1:0]          gear;
  logic [TRIM_ACC-1:0] acc;
  logic [TRIM_ACC-1:0] step;
  logic [TRIM_ACC:0]   raised;
  logic                at_top;
  logic                at_bottom;
  logic [5:0]          push_count;
  logic                outward;
  logic [5:0]          block;
  logic [4:0]          gap_early;
  logic [5:0]          trim_early;
  logic                balanced;
  logic [TRIM_ACC+5:0] acc_sum;
  logic [TRIM_ACC-1:0] mean;
  logic [TRIM_ACC-1:0] last_mean;
  logic [TRIM_ACC-1:0] moved;
  logic                steady;

  // SKIP PATTERN
  // slot counts reference cycles while calibrating. The injection after slot 0
  // is skipped, so the decision read at slot 2 comes from a ring that ran free
  // for two reference periods, and carries the frequency error without the
  // strobe offset. Every other decision drives the trim.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      slot <= '0;
    else if (!run)
      slot <= '0;
    else
      slot <= slot + 1'b1;

  assign after_gap = run && slot == CAL_SKIP_SHIFT'(2);
  assign ftl_valid = valid && after_gap;
  assign decide    = valid && run && !after_gap;

  // The skip and the trim code change on the falling edge of clk_ref, half a
  // period away from the injection pulse and the strobe that they act on.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      skip <= 1'b0;
      trim <= TRIM_RESET;
    end else begin
      skip <= run && slot == '0;
      trim <= test_preset ? test_trim : ovr_en ? ovr : acc[TRIM_ACC-1:TRIM_FRAC];
    end

  // TRIM INTEGRATOR
  // An early ring means the strobe is late against the phase before injection,
  // and a lower code takes capacitance off the strobe path. The trim steps at
  // most a quarter code a decision, so that the FTL, which sees one decision
  // in four, can follow the phase before injection as the trim moves it.
  always_comb
    case (gear)
      2'd0:    step = TRIM_ACC'(1) << (TRIM_FRAC - 2);
      2'd1:    step = TRIM_ACC'(1) << (TRIM_FRAC - 4);
      default: step = TRIM_ACC'(1);
    endcase

  assign raised    = {1'b0, acc} + {1'b0, step};
  assign at_top    = raised[TRIM_ACC];
  assign at_bottom = acc < step;
  assign outward   = early ? at_bottom : at_top;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      acc <= ACC_RESET;
    else if (balanced && gear != 2'd2)
      acc <= mean;
    else if (decide)
      acc <= early ? (at_bottom ? '0 : acc - step) : (at_top ? ACC_FULL : raised[TRIM_ACC-1:0]);

  // BALANCE
  // Calibration starts from a ring that the FTL has balanced on the strobe, so
  // the trim's own decisions are balanced at first and say nothing. Only as the
  // FTL takes the frequency error out of the decisions after the gaps does the
  // phase before injection move and pull the trim after it. The first gear is
  // therefore left on a 64-cycle block in which both kinds of decision balance.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      block      <= '0;
      gap_early  <= '0;
      trim_early <= '0;
    end else if (!run || restart || block == '1) begin
      block      <= '0;
      gap_early  <= '0;
      trim_early <= '0;
    end else begin
      block      <= block + 6'd1;
      gap_early  <= gap_early + 5'(ftl_valid && early);
      trim_early <= trim_early + 6'(decide && early);
    end

  // A gear limit-cycles by up to a code, so the next starts from the block's
  // mean rather than from wherever the cycle left the code.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      acc_sum <= '0;
    else if (!run || restart || block == '1)
      acc_sum <= '0;
    else
      acc_sum <= acc_sum + (TRIM_ACC + 6)'(acc);

  assign block_end = block == '1;

  // The trim approaches its end at the FTL's pace, with both kinds of decision
  // close to balanced all the way, so the second gear is also left only once
  // the block's mean code has moved by less than half a code.
  assign mean   = acc_sum[TRIM_ACC+5:6];
  assign moved  = (mean > last_mean) ? mean - last_mean : last_mean - mean;
  assign steady = moved < (TRIM_ACC'(1) << (TRIM_FRAC - 1));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      last_mean <= '0;
    else if (block == '1)
      last_mean <= mean;

  // 16 decisions after gaps and 48 others in a block, within 3 and 6 of even,
  // and within 2 and 4 to leave the second gear
  assign balanced = block == '1 && (gear == 2'd0 ? gap_early >= 5'd5 && gap_early <= 5'd11
                                                   && trim_early >= 6'd18 && trim_early <= 6'd30
                                                 : gap_early >= 5'd6 && gap_early <= 5'd10
                                                   && trim_early >= 6'd20 && trim_early <= 6'd28 && steady);

  // GEARS
  // Steps of 1/4, 1/16 and 1/64 code, each gear left on a balanced block.
  // Lock may follow from the second gear on.
  assign fine_gear = gear != 2'd0;
  assign settled   = gear == 2'd2;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      gear <= 2'd0;
    else if (restart)
      gear <= 2'd0;
    else if (balanced && gear != 2'd2)
      gear <= gear + 2'd1;

  // RAIL
  // An offset beyond the trim range keeps pushing the code against one end.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      push_count <= '0;
    else if (restart)
      push_count <= '0;
    else if (decide)
      push_count <= outward ? (push_count == '1 ? push_count : push_count + 6'd1) : '0;

  assign rail = push_count == '1;

endmodule
