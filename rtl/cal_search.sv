// Counter-based band and fine search with injection off.
module cal_search
  import beaclk_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 start,
  input  logic                 run,
  input  logic                 hold,       // freeze, codes included
  input  logic                 discard,    // the count window holds an overdue reference edge
  input  logic [4:0]           ndiv,
  input  logic [TICK_BITS-1:0] ticks,
  output logic [4:0]           band,
  output logic [6:0]           fine,
  output logic                 done,
  output logic                 fail
);

  typedef enum logic [2:0] {
    PH_IDLE,
    PH_BAND,     // binary steps on band[4:1]
    PH_PICK,     // nearest of bands b, b+1 and b+2
    PH_FINE,     // binary steps on fine[5:2], fine[6] from the pick
    PH_TRIM,     // final count with fine[1:0] centred
    PH_DONE
  } phase_t;

  phase_t               phase;
  logic                 counting;
  logic [7:0]           timer;
  logic [TICK_BITS-1:0] tick_start;
  logic [2:0]           bit_index;
  logic [1:0]           candidate;
  logic [4:0]           base_band;
  logic [4:0]           best_band;
  logic [TICK_BITS:0]   best_distance;
  logic                 best_fast;
  logic [7:0]           window;
  logic [TICK_BITS-1:0] count;
  logic [TICK_BITS-1:0] target;
  logic [TICK_BITS:0]   error;
  logic [TICK_BITS:0]   distance;
  logic                 fast;
  logic                 window_end;
  logic [7:0]           elapsed;
  logic [13:0]          counted;
  logic [13:0]          expected;
  logic                 sure_fast;
  logic                 sure_slow;
  logic                 early_end;
  logic                 step_end;
  logic                 step_fast;
  logic [4:0]           band_kept;
  logic [6:0]           fine_kept;
  logic [4:0]           pick_band;
  logic                 pick_fast;
  logic [4:0]           next_candidate;
  logic                 more_candidates;

  // WINDOW LENGTH
  always_comb
    case (phase)
      PH_BAND: window = 8'd32;
      PH_PICK: window = 8'd64;
      PH_FINE: window = (bit_index >= 3'd4) ? 8'd64 : 8'd128;
      default: window = 8'd128;
    endcase

  // COUNT AGAINST TARGET
  // The target is N/4 counts a reference cycle, one count for every four ring cycles.
  assign count = ticks - tick_start;

  always_comb
    case (window)
      8'd32:   target = TICK_BITS'({ndiv, 3'b000});
      8'd64:   target = TICK_BITS'({ndiv, 4'b0000});
      default: target = TICK_BITS'({ndiv, 5'b00000});
    endcase

  assign error      = {1'b0, count} - {1'b0, target};
  assign distance   = error[TICK_BITS] ? -error : error;
  assign fast       = !error[TICK_BITS] && error != '0;
  assign window_end = counting && timer == 8'd1;

  // EARLY DECISION
  // A binary step ends as soon as its count runs two counts ahead of or behind
  // N/4 a cycle. The count is within one of the ring's edges, so the ring is then
  // surely fast or slow over the whole window, and the step takes the decision
  // that its full window would give. Counts are compared in quarters.
  assign elapsed   = window - timer + 8'd1;
  assign counted   = {2'b00, count, 2'b00};
  assign expected  = 14'(ndiv) * 14'(elapsed);
  assign sure_fast = counted >= expected + 14'd8;
  assign sure_slow = counted + 14'd8 <= expected;
  assign early_end = counting && timer != 8'd1 && (phase == PH_BAND || phase == PH_FINE)
                     && (sure_fast || sure_slow);
  assign step_end  = window_end || early_end;
  assign step_fast = early_end ? sure_fast : fast;

  // BINARY STEP RESULTS
  // A ring that still counts fast at a trial code needs more capacitance, so the trial bit stays.
  assign band_kept = step_fast ? band : band & ~(5'd1 << bit_index);
  assign fine_kept = step_fast ? fine : fine & ~(7'd1 << bit_index);

  // NEAREST BAND
  // Each candidate is slower than the one before by a band, several counts in
  // the window, so once one counts slow the ones after it are farther off.
  assign pick_band       = (candidate == 2'd0 || distance < best_distance) ? band : best_band;
  assign pick_fast       = (candidate == 2'd0 || distance < best_distance) ? fast : best_fast;
  assign next_candidate  = base_band + 5'(candidate) + 5'd1;
  assign more_candidates = candidate != 2'd2 && !(base_band == 5'd30 && candidate == 2'd1) && fast;

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase         <= PH_IDLE;
      counting      <= 1'b0;
      timer         <= '0;
      tick_start    <= '0;
      bit_index     <= '0;
      candidate     <= '0;
      base_band     <= '0;
      best_band     <= '0;
      best_distance <= '0;
      best_fast     <= 1'b0;
      band          <= BAND_RESET;
      fine          <= FINE_RESET;
      done          <= 1'b0;
      fail          <= 1'b0;
    end else if (start || !run) begin
      phase     <= phase_t'(start ? PH_BAND : PH_IDLE);
      counting  <= 1'b0;
      timer     <= 8'(SETTLE_CYCLES);
      bit_index <= 3'd4;
      band      <= BAND_RESET;
      fine      <= FINE_RESET;
      done      <= 1'b0;
      fail      <= 1'b0;
    end else if (hold) begin
      done <= 1'b0;
    end else if (discard && phase != PH_IDLE && phase != PH_DONE) begin
      // The step settles and counts again at the same trial code.
      counting <= 1'b0;
      timer    <= 8'(SETTLE_CYCLES);
    end else if (phase != PH_IDLE && phase != PH_DONE) begin
      timer <= timer - 8'd1;

      if (!counting && timer == 8'd1) begin
        counting   <= 1'b1;
        timer      <= window;
        tick_start <= ticks;
      end

      if (step_end) begin
        counting <= 1'b0;
        timer    <= 8'(SETTLE_CYCLES);

        case (phase)
          PH_BAND:
            if (bit_index != 3'd1) begin
              bit_index <= bit_index - 3'd1;
              band      <= band_kept | (5'd1 << (bit_index - 3'd1));
            end else begin
              phase     <= PH_PICK;
              candidate <= 2'd0;
              base_band <= band_kept;
              band      <= band_kept;
            end

          // The picked band's count at fine 64 is the fine search's first
          // step, so the search goes on from fine[5].
          PH_PICK: begin
            best_band     <= pick_band;
            best_distance <= (pick_band == band) ? distance : best_distance;
            best_fast     <= pick_fast;
            if (more_candidates) begin
              candidate <= candidate + 2'd1;
              band      <= next_candidate;
            end else begin
              phase     <= PH_FINE;
              band      <= pick_band;
              bit_index <= 3'd5;
              fine      <= {pick_fast, 6'b100000};
            end
          end

          PH_FINE:
            if (bit_index != 3'd2) begin
              bit_index <= bit_index - 3'd1;
              fine      <= fine_kept | (7'd1 << (bit_index - 3'd1));
            end else begin
              phase <= PH_TRIM;
              fine  <= {fine_kept[6:2], 2'b10};
            end

          default: begin
            phase <= PH_DONE;
            done  <= 1'b1;
            if (!error[TICK_BITS] && distance >= 2) begin
              fine <= (fine > 7'd123) ? 7'd127 : fine + 7'd4;
              fail <= fine[6:2] == 5'd31 && band == 5'd31;
            end else if (error[TICK_BITS] && distance >= 2) begin
              fine <= (fine < 7'd4) ? 7'd0 : fine - 7'd4;
              fail <= fine[6:2] == 5'd0 && band == 5'd0;
            end
          end
        endcase
      end
    end else
      done <= 1'b0;

endmodule
