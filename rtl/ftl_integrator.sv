// FTL integrator with gear shifting on decision sign reversals.
module ftl_integrator
  import beaclk_pkg::*;
(
  input  logic                clk,
  input  logic                rst_n,
  input  logic                load,
  input  logic [ACC_BITS-1:0] load_value,
  input  gear_t               load_gear,
  input  logic                valid,
  input  logic                early,
  input  logic [3:0]          gain,
  output logic [ACC_BITS-1:0] acc
);

  localparam logic [ACC_BITS-1:0] ONE_LSB  = ACC_BITS'(1) << FRAC_BITS;
  localparam logic [ACC_BITS-1:0] ACC_FULL = '1;

  gear_t               gear;
  logic [3:0]          shift;
  logic [ACC_BITS-1:0] step;
  logic [ACC_BITS:0]   raised;
  logic [ACC_BITS-1:0] next_up;
  logic [ACC_BITS-1:0] next_down;
  logic                last_early;
  logic                last_valid;
  logic [1:0]          reversals;
  logic                reversal;

  // STEP SIZE
  always_comb
    case (gear)
      GEAR_COARSE: shift = 4'd0;
      GEAR_MEDIUM: shift = 4'd3;
      GEAR_FINE:   shift = 4'd6;
      GEAR_TRACK:  shift = (gain > GAIN_MAX) ? GAIN_MAX : gain;
    endcase

  assign step = ONE_LSB >> shift;

  // SATURATING UPDATE
  assign raised    = {1'b0, acc} + {1'b0, step};
  assign next_up   = raised[ACC_BITS] ? ACC_FULL : raised[ACC_BITS-1:0];
  assign next_down = (acc < step) ? '0 : acc - step;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      acc <= {FINE_RESET, {FRAC_BITS{1'b0}}};
    else if (load)
      acc <= load_value;
    else if (valid)
      acc <= early ? next_up : next_down;

  // GEAR SHIFT
  assign reversal = valid && last_valid && (early != last_early);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gear       <= GEAR_COARSE;
      reversals  <= 2'd0;
      last_early <= 1'b0;
      last_valid <= 1'b0;
    end else if (load) begin
      gear       <= load_gear;
      reversals  <= 2'd0;
      last_valid <= 1'b0;
    end else begin
      if (valid) begin
        last_early <= early;
        last_valid <= 1'b1;
      end
      if (reversal && gear != GEAR_TRACK) begin
        reversals <= reversals + 2'd1;
        if (reversals == 2'd3)
          case (gear)
            GEAR_COARSE: gear <= GEAR_MEDIUM;
            GEAR_MEDIUM: gear <= GEAR_FINE;
            default:     gear <= GEAR_TRACK;
          endcase
      end
    end

endmodule
