// Counter-based band and fine search with injection off.
module cal_search
  import beaclk_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 start,
  input  logic                 run,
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
    PH_FINE,     // binary steps on fine[6:2]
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
  logic [7:0]           window;
  logic [TICK_BITS-1:0] count;
  logic [TICK_BITS-1:0] target;
  logic [TICK_BITS:0]   error;
  logic [TICK_BITS:0]   distance;
  logic                 fast;
  logic                 window_end;
  logic [4:0]           band_kept;
  logic [6:0]           fine_kept;
  logic [4:0]           pick_band;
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

  // BINARY STEP RESULTS
  // A ring that still counts fast at a trial code needs more capacitance, so the trial bit stays.
  assign band_kept = fast ? band : band & ~(5'd1 << bit_index);
  assign fine_kept = fast ? fine : fine & ~(7'd1 << bit_index);

  // NEAREST BAND
  assign pick_band       = (candidate == 2'd0 || distance < best_distance) ? band : best_band;
  assign next_candidate  = base_band + 5'(candidate) + 5'd1;
  assign more_candidates = candidate != 2'd2 && !(base_band == 5'd30 && candidate == 2'd1);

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
    end else if (phase != PH_IDLE && phase != PH_DONE) begin
      timer <= timer - 8'd1;

      if (!counting && timer == 8'd1) begin
        counting   <= 1'b1;
        timer      <= window;
        tick_start <= ticks;
      end

      if (window_end) begin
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

          PH_PICK: begin
            best_band     <= pick_band;
            best_distance <= (pick_band == band) ? distance : best_distance;
            if (more_candidates) begin
              candidate <= candidate + 2'd1;
              band      <= next_candidate;
            end else begin
              phase     <= PH_FINE;
              band      <= pick_band;
              bit_index <= 3'd6;
              fine      <= 7'd64;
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
