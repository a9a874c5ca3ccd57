// Sequencer from reset through the searches to tracking, failure and restart.
module beaclk_seq
  import beaclk_pkg::*;
#(
  parameter logic [4:0] NDIV_START = NDIV_RESET
)
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       restart,
  input  logic       lor,                // synchronised from clk_div
  input  logic       closed,             // gate closed, synchronised from clk_div
  input  logic [4:0] ndiv,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic [4:0] search_band,
  input  logic       lock,
  input  logic       at_rail,
  input  logic       trim_rail,          // strobe offset beyond the trim range
  input  logic       test_preset,
  input  logic       test_lock,          // static: the test start stands in lock
  input  logic [1:0] test_gear,
  input  logic [4:0] test_band,
  output state_t     state,
  output logic [4:0] ndiv_run,           // N of the present search and tracking
  output logic       closing,            // waiting for the gate to close
  output logic [4:0] band,
  output logic       search_start,
  output logic       load,
  output gear_t      load_gear,
  output logic       inj_run,
  output logic       ftl_hold,
  output logic       detect_run,
  output logic       lor_ack,
  output logic       cal_fail,
  output logic       trim_fail,          // strobe trim at a rail, with cal_fail or in lock
  output logic       test_hold           // test presets drive the codes and injection
);

  localparam logic [2:0] SETTLE_START = 3'd5;

  logic       tracking;
  logic       lor_event;
  logic       to_search;
  logic       to_track;
  logic       to_fail;
  logic       to_idle;
  logic       close_wanted;
  logic [4:0] hold_count;
  logic [9:0] timeout;
  logic [5:0] rail_count;
  logic       codes_valid;
  logic [2:0] settle;
  logic       fail_trim;
  logic       rail_in_lock;

  assign tracking  = state == ST_TRACK || state == ST_LOCKED;
  assign lor_event = lor && !lor_ack;
  assign ftl_hold  = hold_count != '0;

  // CLOSE BEFORE A RESTART
  // A restart or a disable first closes the gate and holds band, fine and
  // injection, so that no code changes while out_en can still be high. The
  // codes move only once clk_div has seen out_en low.
  assign close_wanted = !test_preset && ((enable && restart) || (!enable && state != ST_IDLE));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      closing <= 1'b0;
    else if (closing)
      closing <= !closed;
    else
      closing <= close_wanted;

  // TRANSITIONS
  // Priority: a close under way, enable, return of the reference, then the
  // state's own exits. In a trim rail in lock the FTL runs on, since its gap
  // decisions still carry the drift's sign, and trim_fail alone is set. The
  // test mode loads its presets once and then only tracks.
  always_comb begin
    to_search = 1'b0;
    to_track  = 1'b0;
    to_fail   = 1'b0;
    to_idle   = 1'b0;
    if (test_preset)
      to_track = state == ST_IDLE || lor_event;
    else if (closing) begin
      to_search = closed && enable;
      to_idle   = closed && !enable;
    end else if (close_wanted)
      ;
    else if (enable && state == ST_IDLE)
      to_search = 1'b1;
    else if (enable && lor_event) begin
      to_search = !codes_valid;
      to_track  = codes_valid;
    end else if (enable)
      case (state)
        ST_SEARCH: begin
          to_track = search_done && !search_fail;
          to_fail  = search_done && search_fail;
        end
        ST_TRACK: begin
          to_search = timeout == 10'(TRACK_TIMEOUT - 1) && !trim_rail;
          to_fail   = (rail_count == 6'(RAIL_CYCLES - 1) && at_rail) || trim_rail;
        end
        ST_LOCKED:
          to_fail = rail_count == 6'(RAIL_CYCLES - 1) && at_rail;
        default: ;
      endcase
  end

  assign search_start = to_search;
  assign load         = state == ST_IDLE || state == ST_SEARCH || to_track;
  assign load_gear    = gear_t'(test_preset ? test_gear : 2'(GEAR_QUARTER));

  // STATE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      state <= ST_IDLE;
    else if (to_idle)
      state <= ST_IDLE;
    else if (to_search)
      state <= ST_SEARCH;
    else if (to_track)
      state <= ST_TRACK;
    else if (to_fail)
      state <= ST_FAIL;
    else if (!closing && state == ST_TRACK && lock)
      state <= ST_LOCKED;
    else if (!closing && state == ST_LOCKED && !lock)
      state <= ST_TRACK;

  // N
  // A written N takes effect at the next search, after the gate has closed.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      ndiv_run <= NDIV_START;
    else if (to_search)
      ndiv_run <= ndiv;

  // BAND
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      band <= BAND_RESET;
    else if (test_preset && state == ST_IDLE)
      band <= test_band;
    else if (state == ST_IDLE)
      band <= BAND_RESET;
    else if (state == ST_SEARCH)
      band <= search_band;

  // CODES VALID
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      codes_valid <= 1'b0;
    else if (to_search || to_fail || state == ST_IDLE)
      codes_valid <= 1'b0;
    else if (state == ST_LOCKED)
      codes_valid <= 1'b1;

  // FTL HOLD
  // Injection pulls the phase in for 16 cycles before the integrator moves.
  // A test start in a later gear, or one strapped to stand in lock, tracks at once.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      hold_count <= '0;
    else if (to_track)
      hold_count <= (test_preset && (test_lock || test_gear != 2'd0)) ? 5'd0 : 5'(FTL_HOLD_CYCLES);
    else if (hold_count != '0)
      hold_count <= hold_count - 5'd1;

  // TIMEOUT AND RAIL
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      timeout    <= '0;
      rail_count <= '0;
    end else begin
      timeout    <= (state == ST_TRACK && !to_track && !test_preset) ? timeout + 10'd1 : '0;
      rail_count <= (tracking && !ftl_hold && at_rail && !to_track && !test_preset) ? rail_count + 6'd1 : '0;
    end

  // FAILURE CAUSE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fail_trim    <= 1'b0;
      rail_in_lock <= 1'b0;
    end else begin
      if (to_fail)
        fail_trim <= trim_rail;
      else if (to_search || to_track || state == ST_IDLE)
        fail_trim <= 1'b0;
      if (to_search || to_track || state == ST_IDLE)
        rail_in_lock <= 1'b0;
      else if (state == ST_LOCKED && trim_rail)
        rail_in_lock <= 1'b1;
    end

  // OUTPUTS
  // The lock detector's count runs on from the search into tracking, so that
  // the count test of the gears holds from the first decision. Lock itself
  // needs decisions, which come only with injection.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      inj_run    <= 1'b0;
      detect_run <= 1'b0;
      lor_ack    <= 1'b0;
      cal_fail   <= 1'b0;
      trim_fail  <= 1'b0;
    end else begin
      inj_run    <= tracking && !to_search && !to_fail && !to_idle;
      detect_run <= (tracking || state == ST_SEARCH) && !to_search && !to_fail && !to_idle && !lor_event;
      lor_ack    <= lor;
      cal_fail   <= state == ST_FAIL && !to_search && !to_track && !to_idle;
      trim_fail  <= (state == ST_FAIL && !to_search && !to_track && !to_idle && fail_trim) || rail_in_lock;
    end

  // TEST PRESET HOLD
  // The presets reach the ring from reset, with injection, until the
  // modulator drives the loaded code through its crossing from clk_ref. A
  // start in lock has its modulator on the preset from reset, and hands band,
  // trim and injection to their registers at the first edge of tracking, by
  // which time they hold the presets.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      settle <= SETTLE_START;
    else if (state != ST_IDLE && settle != 3'd0)
      settle <= settle - 3'd1;

  assign test_hold = test_preset && (test_lock ? settle == SETTLE_START : settle != 3'd0);

endmodule
