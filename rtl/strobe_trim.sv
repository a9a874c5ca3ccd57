// Strobe trim loop on the ordinary detector decisions.
module strobe_trim
  import beaclk_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 preset,         // load the preset code
  input  logic [TRIM_BITS-1:0] preset_code,
  input  logic                 restart,        // a new tracking start
  input  logic [1:0]           restart_gear,
  input  logic                 decide,         // an ordinary decision while the loop runs
  input  logic                 early,
  input  logic                 watch,          // count decisions at a rail
  input  logic                 ovr_en,
  input  logic [TRIM_BITS-1:0] ovr,
  output logic [TRIM_BITS-1:0] trim,
  output logic                 fine_gear,      // past the first gear
  output logic                 rail            // held at code 0 or 63 for TRIM_RAIL_DECISIONS decisions
);

  localparam logic [TRIM_ACC-1:0] ACC_FULL = '1;
  localparam logic [1:0]          LAST_GEAR = 2'd2;

  logic [1:0]          gear;
  logic [TRIM_ACC-1:0] acc;
  logic [TRIM_ACC-1:0] step;
  logic [TRIM_ACC:0]   raised;
  logic                at_top;
  logic                at_bottom;
  logic                outward;
  logic [6:0]          rail_count;
  logic [1:0]          group_count;
  logic [1:0]          group_early;
  logic                majority;
  logic                group_end;
  logic                last_majority;
  logic                majority_seen;
  logic [1:0]          reversals;

  // STEP SIZE
  // 2, 1 and 1/2 code a decision. The last gear must follow the locked phase
  // as the FTL's limit cycle moves it, up to 2.6 ps for one tracking step on
  // the late side, or the ordinary decisions lean one way for long enough to
  // drop lock. An early ring means the strobe is late against the locked
  // phase, and a lower code takes capacitance off the strobe path.
  always_comb
    case (gear)
      2'd0:    step = TRIM_ACC'(2) << TRIM_FRAC;
      2'd1:    step = TRIM_ACC'(1) << TRIM_FRAC;
      default: step = TRIM_ACC'(1) << (TRIM_FRAC - 1);
    endcase

  assign raised    = {1'b0, acc} + {1'b0, step};
  assign at_top    = raised[TRIM_ACC];
  assign at_bottom = acc < step;
  assign outward   = early ? acc == '0 : acc == ACC_FULL;

  // INTEGRATOR
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      acc <= {TRIM_RESET, {TRIM_FRAC{1'b0}}};
    else if (preset)
      acc <= {preset_code, {TRIM_FRAC{1'b0}}};
    else if (ovr_en)
      acc <= {ovr, {TRIM_FRAC{1'b0}}};
    else if (decide)
      acc <= early ? (at_bottom ? '0 : acc - step) : (at_top ? ACC_FULL : raised[TRIM_ACC-1:0]);

  // The code changes on the falling edge of clk_ref, half a period away from
  // the injection pulse and the strobe that it acts on.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      trim <= TRIM_RESET;
    else
      trim <= acc[TRIM_ACC-1:TRIM_FRAC];

  // MAJORITY OF THREE
  // A gear is left after four reversals of the majority of three decisions
  // in a row. The first gear's limit cycle alternates, so its majorities
  // reverse at every group, while a trim still on its way sees none.
  assign group_end = decide && group_count == 2'd2;
  assign majority  = (group_early + 2'(early)) >= 2'd2;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gear          <= 2'd0;
      group_count   <= '0;
      group_early   <= '0;
      last_majority <= 1'b0;
      majority_seen <= 1'b0;
      reversals     <= '0;
    end else if (restart) begin
      gear          <= (restart_gear > LAST_GEAR) ? LAST_GEAR : restart_gear;
      group_count   <= '0;
      group_early   <= '0;
      majority_seen <= 1'b0;
      reversals     <= '0;
    end else if (decide) begin
      group_count <= group_end ? '0 : group_count + 2'd1;
      group_early <= group_end ? '0 : group_early + 2'(early);
      if (group_end) begin
        last_majority <= majority;
        majority_seen <= 1'b1;
        if (majority_seen && majority != last_majority && gear != LAST_GEAR) begin
          reversals <= reversals + 2'd1;
          if (reversals == 2'd3)
            gear <= gear + 2'd1;
        end
      end
    end

  assign fine_gear = gear != 2'd0;

  // RAIL
  // An offset beyond the trim range pins the integrator at one end, and every
  // decision then pushes it outward.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      rail_count <= '0;
    else if (preset || restart || ovr_en || !watch)
      rail_count <= '0;
    else if (decide)
      rail_count <= !outward ? '0 : rail ? rail_count : rail_count + 7'd1;

  assign rail = rail_count == 7'(TRIM_RAIL_DECISIONS);

endmodule
