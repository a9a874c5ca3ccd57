// Shared types and constants of the clock controller.
package beaclk_pkg;

  // INTEGRATOR FORMAT
  localparam int INT_BITS  = 7;
  localparam int FRAC_BITS = 12;
  localparam int ACC_BITS  = INT_BITS + FRAC_BITS;

  // RESET CODES
  localparam logic [4:0] BAND_RESET = 5'd16;
  localparam logic [6:0] FINE_RESET = 7'd64;

  localparam logic [3:0] GAIN_MAX = 4'd12;    // largest tracking shift k

  // SEQUENCER STATES
  typedef enum logic [2:0] {
    ST_RESET,
    ST_BAND,
    ST_FINE,
    ST_TRACK,
    ST_FAIL
  } state_t;

  // FTL GEARS
  // step per decision of 1, 1/8, 1/64 and 2^-k LSB
  typedef enum logic [1:0] {
    GEAR_COARSE,
    GEAR_MEDIUM,
    GEAR_FINE,
    GEAR_TRACK
  } gear_t;

endpackage
