// Shared types and constants of the clock controller.
package beaclk_pkg;

  // INTEGRATOR FORMAT
  localparam int INT_BITS  = 7;
  localparam int FRAC_BITS = 12;
  localparam int ACC_BITS  = INT_BITS + FRAC_BITS;

  // RESET CODES
  localparam logic [4:0] BAND_RESET = 5'd16;
  localparam logic [6:0] FINE_RESET = 7'd64;
  localparam logic [4:0] NDIV_RESET = 5'd16;
  localparam logic [3:0] GAIN_RESET = 4'd9;
  localparam logic [5:0] TRIM_RESET = 6'd26;   // middle of the corners' nulling codes, 12.25 to 39.5

  localparam logic [3:0] GAIN_MAX = 4'd12;    // largest tracking shift k of the test straps

  // GAIN REGISTER RANGE
  // The register takes k = 9 and 10 only. The model bench's linear tracking
  // loop, with its detector spreads (2.2 to 2.6 ps gap, 1.8 to 2.1 ps
  // ordinary), a fine LSB of up to 0.222 %, both sides of the injection and
  // M = 4 and 16, gives k = 8 0.50 MHz and 75 deg on pairs, but 2.15 MHz on
  // every gap decision at half the step, as the FTL runs with the trim at a
  // rail, over the 2 MHz limit. k = 11 slews the fine code 0.24 LSB/us in the
  // heavy bands, short of the 0.26 LSB/us of the temperature ramp.
  localparam logic [3:0] GAIN_LOW  = 4'd9;
  localparam logic [3:0] GAIN_HIGH = 4'd10;

  // STROBE TRIM
  localparam int TRIM_BITS = 6;
  localparam int TRIM_FRAC = 6;
  localparam int TRIM_ACC  = TRIM_BITS + TRIM_FRAC;

  // SKIP PATTERN
  // A pattern of M reference edges starts with the skipped edge (slot 0), whose
  // decision meets no injection, then the gap decision (slot 1), then M - 2
  // ordinary decisions.
  localparam int SLOT_BITS  = 4;
  localparam int SLOT_RESET = 2;               // first skipped edge: the second after rst_n rises
  localparam logic [1:0] SKIP_RESET = 2'd2;    // M = 16 in lock

  // FREQUENCY COUNT
  localparam int TICK_BITS = 10;               // both-edge count modulo 1024, more than any window holds

  // SEARCH TIMING IN REFERENCE CYCLES
  localparam int SETTLE_CYCLES = 8;

  // INJECTION WATCHDOG IN CLK_MOD EDGES AFTER A REFERENCE EDGE
  // 1.1 to 1.5 reference periods with injection on. With it off the ring can
  // run at up to 5.8 GHz, where 7 edges are 1.2 periods.
  localparam int WATCH_LIMIT_LOW_N  = 5;      // N = 14 and 15
  localparam int WATCH_LIMIT_HIGH_N = 6;      // N = 16 to 18
  localparam int WATCH_LIMIT_SEARCH = 7;

  // TRACKING
  localparam int FTL_HOLD_CYCLES  = 16;
  localparam int TRACK_TIMEOUT    = 1024;      // cycles without lock before a new band search
  localparam int RAIL_CYCLES      = 64;
  localparam int TRIM_RAIL_DECISIONS = 64;

  // LOCK TEST
  // Over 64 cycles at M = 4: 16 gap and 32 ordinary decisions.
  localparam int GAP_WINDOW          = 16;
  localparam int ORDINARY_WINDOW     = 32;
  localparam int QUIET_CYCLES        = 64;     // cycles without a slip
  localparam int GAP_LOCK_BALANCE    = 8;      // |early - late|
  localparam int ORDINARY_LOCK_BALANCE = 8;
  localparam int LOCK_COUNT_ERR   = 1;
  localparam int UNLOCK_COUNT_ERR = 2;

  // REGISTER ADDRESSES
  localparam logic [3:0] REG_CTRL     = 4'd0;
  localparam logic [3:0] REG_NDIV     = 4'd1;
  localparam logic [3:0] REG_GAIN     = 4'd2;
  localparam logic [3:0] REG_PW_TRIM  = 4'd3;
  localparam logic [3:0] REG_BAND_OVR = 4'd4;
  localparam logic [3:0] REG_FINE_OVR = 4'd5;
  localparam logic [3:0] REG_STATUS   = 4'd6;
  localparam logic [3:0] REG_BAND     = 4'd7;
  localparam logic [3:0] REG_FINE     = 4'd8;
  localparam logic [3:0] REG_TRIM_OVR = 4'd9;
  localparam logic [3:0] REG_TRIM     = 4'd10;
  localparam logic [3:0] REG_SKIP     = 4'd11;

  // SEQUENCER STATES
  typedef enum logic [2:0] {
    ST_IDLE,
    ST_SEARCH,
    ST_TRACK,
    ST_LOCKED,
    ST_FAIL
  } state_t;

  // FTL GEARS
  // step per gap decision of 1/4, 1/16 and 1/64 LSB, then 2^-k
  typedef enum logic [1:0] {
    GEAR_QUARTER,
    GEAR_SIXTEENTH,
    GEAR_SIXTYFOURTH,
    GEAR_TRACK
  } gear_t;

endpackage
