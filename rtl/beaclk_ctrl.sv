// Clock controller logic: searches, frequency-tracking loop, lock and loss of reference.
module beaclk_ctrl
  import beaclk_pkg::*;
#(
  parameter bit START_LOCKED = 1'b0      // test mode counts as locked until the first loss of reference
)
(
  input  logic       clk_ref,
  input  logic       clk_div,
  input  logic       clk_mod,
  input  logic       rst_n,
  input  logic       d_main,
  input  logic       d_pol,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  input  logic       test_preset,        // test mode: track from the preset codes below
  input  logic       test_out_en,
  input  logic [1:0] test_gear,
  input  logic [3:0] test_gain,
  input  logic [4:0] test_band,
  input  logic [6:0] test_fine,
  input  logic [4:0] test_frac,          // top fractional bits of the preset
  input  logic [1:0] test_pw,
  input  logic [5:0] test_trim,
  output logic       inj_en,
  output logic       out_en,
  output logic [4:0] band,
  output logic [6:0] fine,
  output logic [1:0] pw,
  output logic [5:0] trim,
  output logic       lock,
  output logic       lor,
  output logic       cal_fail
);

  logic                 rst_ref_n;
  logic                 rst_div_n;
  logic                 rst_mod_n;
  logic                 enable;
  logic                 restart;
  logic                 ftl_freeze;
  logic                 offset_track;
  logic [4:0]           ndiv;
  logic [3:0]           gain_reg;
  logic [1:0]           pw_trim;
  logic                 band_ovr_en;
  logic [4:0]           band_ovr;
  logic                 fine_ovr_en;
  logic [6:0]           fine_ovr;
  logic                 trim_ovr_en;
  logic [5:0]           trim_ovr;
  logic [TICK_BITS-1:0] ticks;
  logic                 search_start;
  logic                 search_done;
  logic                 search_fail;
  logic [4:0]           search_band;
  logic [6:0]           search_fine;
  state_t               state;
  logic [4:0]           band_run;
  logic                 load;
  gear_t                load_gear;
  logic [ACC_BITS-1:0]  load_value;
  logic                 inj_run;
  logic                 ftl_hold;
  logic                 detect_run;
  logic                 lor_ack;
  logic                 lor_ref;
  logic                 lock_ref;
  logic                 lock_status;
  logic                 preset_lock;
  logic                 lock_seen;
  logic                 cal_fail_ref;
  logic                 test_hold;
  logic                 early;
  logic                 valid;
  logic                 count_ok;
  logic                 settled;
  logic                 cal_finish;
  logic [2:0]           cal_blocks;
  logic                 cal_block_end;
  logic                 cal_run;
  logic                 cal_ran;
  logic                 cal_end;
  logic                 ftl_load;
  gear_t                ftl_gear;
  logic                 cal_skip;
  logic                 cal_valid;
  logic                 trim_settled;
  logic                 trim_fine;
  logic                 trim_rail;
  logic                 ftl_valid;
  logic                 lock_settled;
  logic [ACC_BITS-1:0]  acc;
  logic [ACC_BITS-1:0]  acc_next;
  logic [ACC_BITS-1:0]  mod_value;
  logic                 at_rail;
  logic [6:0]           fine_run;
  logic                 ref_toggle;
  logic                 inj_block;
  logic                 lor_set;
  logic                 searching;

  // RESETS
  sync_bit u_rst_ref (.clk(clk_ref), .rst_n(rst_n), .d(1'b1), .q(rst_ref_n));
  sync_bit u_rst_div (.clk(clk_div), .rst_n(rst_n), .d(1'b1), .q(rst_div_n));
  sync_bit u_rst_mod (.clk(clk_mod), .rst_n(rst_n), .d(1'b1), .q(rst_mod_n));

  // REGISTERS
  beaclk_regs u_regs (
    .clk         (clk_ref),
    .rst_n       (rst_ref_n),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_we      (reg_we),
    .reg_rdata   (reg_rdata),
    .lock        (lock_status),
    .lor         (lor_ref),
    .cal_fail    (cal_fail_ref),
    .state       (state),
    .band        (band),
    .fine        (acc[ACC_BITS-1:FRAC_BITS]),
    .trim        (trim),
    .trim_settled(trim_settled),
    .enable      (enable),
    .restart     (restart),
    .ftl_freeze  (ftl_freeze),
    .offset_track(offset_track),
    .ndiv        (ndiv),
    .gain        (gain_reg),
    .pw_trim     (pw_trim),
    .band_ovr_en (band_ovr_en),
    .band_ovr    (band_ovr),
    .fine_ovr_en (fine_ovr_en),
    .fine_ovr    (fine_ovr),
    .trim_ovr_en (trim_ovr_en),
    .trim_ovr    (trim_ovr)
  );

  // FREQUENCY COUNT AND SEARCHES
  assign searching = state == ST_SEARCH;

  freq_counter u_counter (
    .clk_div   (clk_div),
    .rst_div_n (rst_div_n),
    .clk_ref   (clk_ref),
    .rst_ref_n (rst_ref_n),
    .ticks     (ticks)
  );

  cal_search u_search (
    .clk   (clk_ref),
    .rst_n (rst_ref_n),
    .start (search_start),
    .run   (searching),
    .ndiv  (ndiv),
    .ticks (ticks),
    .band  (search_band),
    .fine  (search_fine),
    .done  (search_done),
    .fail  (search_fail)
  );

  // SEQUENCER
  beaclk_seq u_seq (
    .clk          (clk_ref),
    .rst_n        (rst_ref_n),
    .enable       (enable),
    .restart      (restart),
    .lor          (lor_ref),
    .search_done  (search_done),
    .search_fail  (search_fail),
    .search_band  (search_band),
    .lock         (lock_seen),
    .at_rail      (at_rail),
    .trim_rail    (trim_rail),
    .test_preset  (test_preset),
    .test_gear    (test_gear),
    .test_band    (test_band),
    .state        (state),
    .band         (band_run),
    .search_start (search_start),
    .load         (load),
    .load_gear    (load_gear),
    .inj_run      (inj_run),
    .ftl_hold     (ftl_hold),
    .detect_run   (detect_run),
    .lor_ack      (lor_ack),
    .cal_fail     (cal_fail_ref),
    .test_hold    (test_hold)
  );

  // FREQUENCY-TRACKING LOOP
  ftl_sampler u_sampler (
    .clk    (clk_ref),
    .rst_n  (rst_ref_n),
    .d_main (d_main),
    .d_pol  (d_pol),
    .inj_en (inj_run),
    .early  (early),
    .valid  (valid)
  );

  always_comb
    case (state)
      ST_IDLE:   load_value = test_preset ? {test_fine, test_frac, {(FRAC_BITS - 5){1'b0}}}
                                          : {FINE_RESET, {FRAC_BITS{1'b0}}};
      ST_SEARCH: load_value = {search_fine, {FRAC_BITS{1'b0}}};
      default:   load_value = acc;
    endcase

  ftl_integrator u_integrator (
    .clk        (clk_ref),
    .rst_n      (rst_ref_n),
    .load       (ftl_load),
    .load_value (load_value),
    .load_gear  (ftl_gear),
    .hold       (ftl_hold || (ftl_freeze && !test_preset)),
    .valid      (ftl_valid),
    .early      (early),
    .count_ok   (count_ok),
    .gain       (test_preset ? test_gain : gain_reg),
    .heavy      (band[4]),
    .sparse     (cal_run),
    .sparse_fine(trim_fine),
    .settled    (settled),
    .acc        (acc),
    .acc_next   (acc_next)
  );

  assign at_rail = acc[ACC_BITS-1:FRAC_BITS] == '0 || acc[ACC_BITS-1:FRAC_BITS] == '1;

  // The modulator launches the integrator's next value, and search codes
  // bypass the integrator, each to save a reference cycle of latency.
  always_comb
    if (fine_ovr_en && !test_preset)
      mod_value = {fine_ovr, {FRAC_BITS{1'b0}}};
    else if (searching)
      mod_value = {search_fine, {FRAC_BITS{1'b0}}};
    else
      mod_value = acc_next;

  ftl_modulator u_modulator (
    .clk_ref   (clk_ref),
    .rst_ref_n (rst_ref_n),
    .value     (mod_value),
    .clk_mod   (clk_mod),
    .rst_mod_n (rst_mod_n),
    .fine      (fine_run)
  );

  // OFFSET CALIBRATION
  // Once the FTL has reached its 1/64 LSB gear, skipped injections split the
  // decisions between the FTL and the strobe trim until the trim has settled,
  // and for good with CTRL.offset_track. A trim override or the test mode
  // stops it. ftl_freeze holds the FTL, and the trim then runs in lock to keep
  // the decisions balanced on the held code.
  assign cal_run = inj_run && !ftl_hold && settled && !trim_ovr_en && !test_preset
                   && (state == ST_TRACK || (state == ST_LOCKED && (offset_track || cal_finish || ftl_freeze)));

  offset_cal u_offset (
    .clk         (clk_ref),
    .rst_n       (rst_ref_n),
    .run         (cal_run),
    .restart     (load),
    .valid       (valid),
    .early       (early),
    .ovr_en      (trim_ovr_en),
    .ovr         (trim_ovr),
    .test_preset (test_preset),
    .test_trim   (test_trim),
    .skip        (cal_skip),
    .ftl_valid   (cal_valid),
    .trim        (trim),
    .fine_gear   (trim_fine),
    .block_end   (cal_block_end),
    .settled     (trim_settled),
    .rail        (trim_rail)
  );

  assign ftl_valid    = cal_run ? cal_valid : valid;

  // When calibration stops, the FTL goes back to every decision in its 1/64 LSB
  // gear, or in the tracking gear if GAIN asks for a larger step, so that it
  // takes out the last part of a trim code at once and the decisions do not
  // lean one way for long enough to drop lock.
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n)
      cal_ran <= 1'b0;
    else
      cal_ran <= cal_run;

  assign cal_end  = cal_ran && !cal_run && !load;
  assign ftl_load = load || cal_end;
  always_comb
    if (cal_end && gain_reg >= 4'd6)
      ftl_gear = GEAR_SIXTYFOURTH;
    else if (cal_end)
      ftl_gear = GEAR_TRACK;
    else
      ftl_gear = load_gear;
  assign lock_settled = settled && (trim_fine || trim_ovr_en || test_preset);

  // CALIBRATION AFTER LOCK
  // Lock may assert once the trim has left its first gear. The calibration then
  // runs on in lock until the trim reaches its last gear, for at most eight
  // blocks, and the mean of the last block sets the held trim code.
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      cal_finish <= 1'b0;
      cal_blocks <= '0;
    end else if (state != ST_LOCKED) begin
      cal_finish <= state == ST_TRACK && cal_run && trim_fine && !trim_settled;
      cal_blocks <= '0;
    end else if (cal_block_end) begin
      cal_blocks <= cal_blocks + 3'd1;
      if (cal_blocks == 3'd7)
        cal_finish <= 1'b0;
    end else if (trim_settled)
      cal_finish <= 1'b0;

  // LOCK DETECTION
  lock_detect u_lock (
    .clk      (clk_ref),
    .rst_n    (rst_ref_n),
    .run      (detect_run),
    .settled  (lock_settled),
    .valid    (valid),
    .early    (early),
    .ndiv     (ndiv),
    .ticks    (ticks),
    .lock     (lock_ref),
    .count_ok (count_ok)
  );

  // LOSS OF REFERENCE
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n)
      ref_toggle <= 1'b0;
    else
      ref_toggle <= ~ref_toggle;

  ref_watchdog u_watchdog (
    .clk_div    (clk_div),
    .rst_n      (rst_div_n),
    .ref_toggle (ref_toggle),
    .ack        (lor_ack),
    .ndiv_half  (ndiv[4:1]),
    .inj_block  (inj_block),
    .lor        (lor),
    .lor_set    (lor_set)
  );

  sync_bit u_lor_ref  (.clk(clk_ref), .rst_n(rst_ref_n), .d(lor), .q(lor_ref));
  sync_bit u_lock_ref (.clk(clk_ref), .rst_n(rst_ref_n), .d(lock), .q(lock_status));

  // PRESET LOCK
  // A test start with START_LOCKED stands for a lock until the first loss of
  // reference, so that codes-valid, lock and the gate enable all come from the
  // product's own lock path. A transistor run cannot reach a real lock.
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n)
      preset_lock <= 1'b0;
    else if (lor_ref)
      preset_lock <= 1'b0;
    else if (START_LOCKED && test_preset && state == ST_IDLE)
      preset_lock <= 1'b1;

  assign lock_seen = lock_ref || preset_lock;

  // CLK_DIV STATUS
  status_div u_status (
    .clk_div      (clk_div),
    .rst_n        (rst_div_n),
    .lock_ref     (lock_seen),
    .cal_fail_ref (cal_fail_ref),
    .lor          (lor),
    .lor_set      (lor_set),
    .test_preset  (test_preset && !START_LOCKED),
    .test_out_en  (test_out_en),
    .lock         (lock),
    .out_en       (out_en),
    .cal_fail     (cal_fail)
  );

  // CODE OUTPUTS
  assign band   = test_hold ? test_band : (band_ovr_en && !test_preset) ? band_ovr : band_run;
  assign fine   = test_hold ? test_fine : fine_run;
  assign inj_en = test_hold || (inj_run && !inj_block && !cal_skip);

  // PULSE-WIDTH TRIM
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n)
      pw <= 2'd0;
    else
      pw <= test_preset ? test_pw : pw_trim;

endmodule
