// FTL integrator with gear shifting on decision sign reversals.
module ftl_integrator
  import beaclk_pkg::*;
(
  input  logic                clk,
  input  logic                rst_n,
  input  logic                load,
  input  logic [ACC_BITS-1:0] load_value,
  input  gear_t               load_gear,
  input  logic                hold,
  input  logic                gap_valid,      // a gap decision
  input  logic                pair_valid,     // a gap decision that differs from the ordinary one before it
  input  logic                pairs,          // the trim runs, so pairs may be used
  input  logic                trim_railed,    // the trim sits at a rail
  input  logic                early,
  input  logic                count_ok,       // clk_div count within one of target
  input  logic                count_far,      // count more than one off, at a block end
  input  logic                count_fast,
  input  logic [3:0]          gain,
  input  logic                heavy,          // band in the upper half of the codes
  input  logic                long_period,    // M = 16, else 4
  input  logic                locked,         // lock detected, so the last gear
  output logic                pulled_in,      // past the 1/4 LSB gear
  output logic                settled,        // in the 1/64 LSB gear or later
  output logic [ACC_BITS-1:0] acc,
  output logic [ACC_BITS-1:0] acc_next        // value after this cycle, for the modulator's launch
);

  localparam logic [ACC_BITS-1:0] ONE_LSB  = ACC_BITS'(1) << FRAC_BITS;
  localparam logic [ACC_BITS-1:0] ACC_FULL = '1;

  gear_t               gear;
  logic [3:0]          shift;
  logic [3:0]          track_shift;
  logic [3:0]          period_shift;
  logic [ACC_BITS-1:0] step;
  logic [ACC_BITS:0]   raised;
  logic [ACC_BITS-1:0] next_up;
  logic [ACC_BITS-1:0] next_down;
  logic                decide;
  logic                counted;
  logic                last_early;
  logic                last_valid;
  logic                held;
  logic                sign;
  logic                sign_valid;
  logic [1:0]          reversals;
  logic                reversal;
  logic                every_gap;

  // Lock may assert from the 1/64 LSB gear on. At M = 4 its step is within a
  // factor of two of the last gear's for either accepted GAIN, but at M = 16
  // it would step a sixteenth as often per cycle, so lock moves the FTL to the
  // last gear at once.
  assign pulled_in = gear != GEAR_QUARTER;
  assign settled   = gear == GEAR_SIXTYFOURTH || gear == GEAR_TRACK;

  // STEP SIZE
  // GAIN sets the mean step per reference cycle, 2^-k LSB. A gap decision comes
  // every M cycles and about half of them step, so the last gear steps
  // 2^(log2(M) + 1 - k) LSB, and the bandwidth stays the same at both M. A fine
  // LSB moves the ring about half as far in the heavy bands as in the light
  // ones, so the tracking step doubles there.
  assign track_shift  = (gain > GAIN_MAX) ? GAIN_MAX : gain;
  assign period_shift = (long_period ? 4'd5 : 4'd3) + 4'(heavy);

  always_comb
    case (gear)
      GEAR_QUARTER:     shift = 4'd2;
      GEAR_SIXTEENTH:   shift = 4'd4;
      GEAR_SIXTYFOURTH: shift = 4'd6;
      default:          shift = (track_shift > period_shift) ? track_shift - period_shift : 4'd0;
    endcase

  // Where every gap decision steps, about twice as many step as on pairs, so
  // the step is halved to keep the mean slew.
  assign every_gap = settled && !(pairs && !trim_railed);
  assign step      = ONE_LSB >> (shift + 4'(every_gap));

  // SATURATING UPDATE
  assign raised    = {1'b0, acc} + {1'b0, step};
  assign next_up   = raised[ACC_BITS] ? ACC_FULL : raised[ACC_BITS-1:0];
  assign next_down = (acc < step) ? '0 : acc - step;
  // The FTL steps on every gap decision in its 1/4 and 1/16 LSB gears, and from
  // the 1/64 LSB gear on only on a gap decision that differs from the ordinary
  // decision just before it. That pair carries the sign of the drift alone,
  // whatever the trim's gear, so the tracking bandwidth does not depend on how
  // fast the trim follows the locked phase. During acquisition the search
  // residual can hold the locked phase beyond the trim's reach, where both
  // decisions of a pair agree and carry the sign of the frequency error. With
  // the trim overridden or at a rail the ordinary decisions keep the strobe's
  // offset, and the pairs step one way only, if at all. Every gap decision is
  // used then too, and the ring settles where the gap decisions balance
  // against that offset.
  assign decide    = ((settled && !every_gap) ? pair_valid : gap_valid) && !hold;

  // PULL-IN
  // A count more than one off (0.4 % at N = 16) means a ring that slips past
  // the lock range, whose gap decisions carry little of the frequency error's
  // sign. The first gear then also steps once a count block, by the count's
  // sign, and a ring that counts fast is slowed like an early one.
  always_comb
    if (load)
      acc_next = load_value;
    else if (count_far && gear == GEAR_QUARTER && !hold)
      acc_next = count_fast ? next_up : next_down;
    else if (decide)
      acc_next = early ? next_up : next_down;
    else
      acc_next = acc;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      acc <= {FINE_RESET, {FRAC_BITS{1'b0}}};
    else
      acc <= acc_next;

  // GEAR SHIFT
  // Reversals are counted on every gap decision, also where the FTL steps
  // only on pairs. A reversal is a new sign held for two decisions, so that a
  // single decision flipped by noise does not count. Reversals only count
  // while the clk_div count is on target, because a ring that slips past the
  // lock range also reverses and would leave the first gear too early.
  assign counted  = gap_valid && !hold;
  assign held     = counted && last_valid && early == last_early;
  assign reversal = held && sign_valid && early != sign && count_ok;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gear       <= GEAR_QUARTER;
      reversals  <= 2'd0;
      last_early <= 1'b0;
      last_valid <= 1'b0;
      sign       <= 1'b0;
      sign_valid <= 1'b0;
    end else if (load) begin
      gear       <= load_gear;
      reversals  <= 2'd0;
      last_valid <= 1'b0;
      sign_valid <= 1'b0;
    end else begin
      if (counted) begin
        last_early <= early;
        last_valid <= 1'b1;
      end
      if (held) begin
        sign       <= early;
        sign_valid <= 1'b1;
      end
      if (locked)
        gear <= GEAR_TRACK;
      else if (reversal && gear != GEAR_TRACK) begin
        reversals <= reversals + 2'd1;
        if (reversals == 2'd3)
          case (gear)
            GEAR_QUARTER:   gear <= GEAR_SIXTEENTH;
            GEAR_SIXTEENTH: gear <= GEAR_SIXTYFOURTH;
            default:        gear <= GEAR_TRACK;
          endcase
      end
    end

endmodule
