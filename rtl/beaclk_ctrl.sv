// Clock controller logic: searches, frequency-tracking loop, lock and loss of reference.
module beaclk_ctrl
  import beaclk_pkg::*;
#(
  parameter bit START_LOCKED = 1'b0,     // test mode counts as locked until the first loss of reference
  parameter logic [4:0] NDIV_START = NDIV_RESET  // N from reset, for a test wrapper at N = 14 or 18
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
  input  logic       test_lock,          // test start stands in lock: no FTL hold, modulator on the preset
  input  logic       test_long,          // test skip period M = 16 from the first pattern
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
  logic                 skip_long;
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
  logic                 lock_start;
  logic                 injecting;
  logic                 armed_start;
  logic [ACC_BITS-1:0]  preset_value;
  logic                 ftl_hold;
  logic                 detect_run;
  logic                 lor_ack;
  logic                 lor_ref;
  logic                 lock_ref;
  logic                 lock_status;
  logic                 preset_lock;
  logic                 lock_seen;
  logic                 cal_fail_ref;
  logic                 trim_fail;
  logic                 test_hold;
  logic                 early;
  logic                 polarity;
  logic                 valid;
  logic                 count_ok;
  logic                 count_far;
  logic                 count_fast;
  logic                 ftl_pulled_in;
  logic                 settled;
  logic                 loops_run;
  logic                 long_wanted;
  logic                 long_period;
  logic                 inj_clear;
  logic                 gap_valid;
  logic                 ordinary_valid;
  logic                 pair_valid;
  logic                 last_polarity;
  logic                 polarity_seen;
  logic                 slip;
  logic                 trim_decide;
  logic [5:0]           trim_run;
  logic                 trim_fine;
  logic                 trim_rail;
  logic                 trim_preset;
  logic [5:0]           trim_start;
  logic [ACC_BITS-1:0]  acc;
  logic [ACC_BITS-1:0]  acc_next;
  logic [ACC_BITS-1:0]  mod_value;
  logic                 at_rail;
  logic [6:0]           fine_run;
  logic                 ref_toggle;
  logic                 lor_set;
  logic                 searching;
  logic [4:0]           ndiv_run;
  logic                 closing;
  logic                 closed_div;
  logic                 closed_ref;
  logic                 inj_hold;
  logic                 lost;
  logic                 gate_hold;

  // RESETS
  sync_bit u_rst_ref (.clk(clk_ref), .rst_n(rst_n), .d(1'b1), .q(rst_ref_n));
  sync_bit u_rst_div (.clk(clk_div), .rst_n(rst_n), .d(1'b1), .q(rst_div_n));
  sync_bit u_rst_mod (.clk(clk_mod), .rst_n(rst_n), .d(1'b1), .q(rst_mod_n));

  // REGISTERS
  beaclk_regs #(.NDIV_START(NDIV_START)) u_regs (
    .clk         (clk_ref),
    .rst_n       (rst_ref_n),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_we      (reg_we),
    .reg_rdata   (reg_rdata),
    .lock        (lock_status),
    .lor         (lor_ref),
    .cal_fail    (cal_fail_ref),
    .trim_fail   (trim_fail),
    .state       (state),
    .band        (band),
    .fine        (acc[ACC_BITS-1:FRAC_BITS]),
    .trim        (trim),
    .enable      (enable),
    .restart     (restart),
    .ftl_freeze  (ftl_freeze),
    .skip_long   (skip_long),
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
    .clk     (clk_ref),
    .rst_n   (rst_ref_n),
    .start   (search_start),
    .run     (searching),
    .hold    (closing),
    .discard (lost),
    .ndiv    (ndiv_run),
    .ticks   (ticks),
    .band    (search_band),
    .fine    (search_fine),
    .done    (search_done),
    .fail    (search_fail)
  );

  // SEQUENCER
  beaclk_seq #(.NDIV_START(NDIV_START)) u_seq (
    .clk          (clk_ref),
    .rst_n        (rst_ref_n),
    .enable       (enable),
    .restart      (restart),
    .lor          (lor_ref),
    .closed       (closed_ref),
    .ndiv         (ndiv),
    .search_done  (search_done),
    .search_fail  (search_fail),
    .search_band  (search_band),
    .lock         (lock_seen),
    .at_rail      (at_rail),
    .trim_rail    (trim_rail),
    .test_preset  (test_preset),
    .test_lock    (test_lock),
    .test_gear    (test_gear),
    .test_band    (test_band),
    .state        (state),
    .ndiv_run     (ndiv_run),
    .closing      (closing),
    .band         (band_run),
    .search_start (search_start),
    .load         (load),
    .load_gear    (load_gear),
    .inj_run      (inj_run),
    .ftl_hold     (ftl_hold),
    .detect_run   (detect_run),
    .lor_ack      (lor_ack),
    .cal_fail     (cal_fail_ref),
    .trim_fail    (trim_fail),
    .test_hold    (test_hold)
  );

  // TEST START IN LOCK
  // The preset hold's injection counts as the loops' own until inj_run takes
  // over, and the sampler takes the first edge out of reset as armed, so that
  // the gap decision of that edge is used.
  assign lock_start   = test_preset && test_lock;
  assign injecting    = inj_run || (lock_start && test_hold);
  assign armed_start  = lock_start && state == ST_IDLE;
  assign preset_value = {test_fine, test_frac, {(FRAC_BITS - 5){1'b0}}};

  // DETECTOR DECISIONS
  // The edges that the watchdog keeps from injecting give no decisions.
  ftl_sampler u_sampler (
    .clk         (clk_ref),
    .rst_n       (rst_ref_n),
    .d_main      (d_main),
    .d_pol       (d_pol),
    .inj_en      (injecting && !inj_hold),
    .armed_start (armed_start),
    .early       (early),
    .polarity    (polarity),
    .valid       (valid)
  );

  // SKIP PATTERN
  // M = 4 until lock, then the SKIP register's value. The test mode keeps
  // M = 4 unless test_long asks for M = 16 from the first pattern.
  assign long_wanted = (skip_long && state == ST_LOCKED && !test_preset) || (test_preset && test_long);
  assign inj_clear   = inj_hold || !(rst_ref_n || test_preset);

  skip_pattern u_skip (
    .clk_ref        (clk_ref),
    .rst_n          (rst_n),
    .rst_ref_n      (rst_ref_n),
    .inject         (test_hold || inj_run),
    .block          (inj_clear),
    .test_preset    (test_preset),
    .long_wanted    (long_wanted),
    .valid          (valid),
    .early          (early),
    .inj_en         (inj_en),
    .long_period    (long_period),
    .gap_valid      (gap_valid),
    .ordinary_valid (ordinary_valid),
    .pair_valid     (pair_valid)
  );

  // Both loops run from the end of the FTL hold in every mode. CTRL.ftl_freeze
  // holds both, for test, and so does a restart until the gate has closed.
  assign loops_run = injecting && !ftl_hold && !(ftl_freeze && !test_preset) && !closing;

  // SLIPS
  // The polarity detector's bit flips at every slip of the ring.
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      last_polarity <= 1'b1;
      polarity_seen <= 1'b0;
    end else if (!detect_run) begin
      polarity_seen <= 1'b0;
    end else if (gap_valid || ordinary_valid) begin
      last_polarity <= polarity;
      polarity_seen <= 1'b1;
    end

  assign slip = (gap_valid || ordinary_valid) && polarity_seen && polarity != last_polarity;

  // FREQUENCY-TRACKING LOOP
  always_comb
    case (state)
      ST_IDLE:   load_value = test_preset ? preset_value : {FINE_RESET, {FRAC_BITS{1'b0}}};
      ST_SEARCH: load_value = {search_fine, {FRAC_BITS{1'b0}}};
      default:   load_value = acc;
    endcase

  ftl_integrator u_integrator (
    .clk         (clk_ref),
    .rst_n       (rst_ref_n),
    .load        (load),
    .load_value  (load_value),
    .load_gear   (load_gear),
    .hold        (!loops_run),
    .gap_valid   (gap_valid),
    .pair_valid  (pair_valid),
    .pairs       (!(trim_ovr_en && !test_preset)),
    .trim_railed (trim_rail),
    .early       (early),
    .count_ok    (count_ok),
    .count_far   (count_far),
    .count_fast  (count_fast),
    .gain        (test_preset ? test_gain : gain_reg),
    .heavy       (band[4]),
    .long_period (long_period),
    .locked      (lock_ref),
    .pulled_in   (ftl_pulled_in),
    .settled     (settled),
    .acc         (acc),
    .acc_next    (acc_next)
  );

  assign at_rail = acc[ACC_BITS-1:FRAC_BITS] == '0 || acc[ACC_BITS-1:FRAC_BITS] == '1;

  // The modulator launches the integrator's next value, and search codes
  // bypass the integrator, each to save a reference cycle of latency. In a
  // start in lock the modulator runs on the preset from its own reset. The
  // test straps never move during a run, so the clk_mod side reads them
  // without a synchroniser.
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
    .dither_en (injecting && !(fine_ovr_en && !test_preset)),
    .preset_en (lock_start),
    .preset    (preset_value),
    .clk_mod   (clk_mod),
    .rst_mod_n (rst_mod_n),
    .fine      (fine_run)
  );

  // STROBE TRIM LOOP
  // The trim takes the reset code or the test preset at start, and keeps its
  // code through later restarts, which start it again in its first gear (in
  // the test gear in test mode). A trim at a rail counts towards cal_fail only
  // once the FTL has left its acquisition gears, because until then the search
  // residual can hold the locked phase beyond the trim's range.
  // Icarus does not resolve package names inside port connections, so these
  // two are assigned here.
  assign trim_preset = state == ST_IDLE;
  assign trim_start  = test_preset ? test_trim : TRIM_RESET;

  // The trim holds its code until the FTL leaves its 1/4 LSB gear, which needs
  // four reversals of the gap decisions with the count within one, so the ring
  // is then held by injection near its frequency. A ring still pulling in reads
  // the same way on every ordinary decision, which the trim would take for a
  // strobe offset.
  assign trim_decide = ordinary_valid && loops_run && ftl_pulled_in && !(trim_ovr_en && !test_preset);

  strobe_trim u_trim (
    .clk          (clk_ref),
    .rst_n        (rst_ref_n),
    .preset       (trim_preset),
    .preset_code  (trim_start),
    .restart      (load),
    .restart_gear (test_preset ? test_gear : 2'd0),
    .decide       (trim_decide),
    .early        (early),
    .watch        (settled),
    .ovr_en       (trim_ovr_en && !test_preset),
    .ovr          (trim_ovr),
    .trim         (trim_run),
    .fine_gear    (trim_fine),
    .rail         (trim_rail)
  );

  // LOCK DETECTION
  lock_detect u_lock (
    .clk            (clk_ref),
    .rst_n          (rst_ref_n),
    .run            (detect_run),
    .discard        (lost),
    .settled        (settled && (trim_fine || (trim_ovr_en && !test_preset))),
    .gap_valid      (gap_valid),
    .step_valid     (pair_valid && loops_run),
    .ordinary_valid (ordinary_valid),
    .early          (early),
    .slip           (slip),
    .ndiv           (ndiv_run),
    .ticks          (ticks),
    .lock           (lock_ref),
    .count_ok       (count_ok),
    .count_far      (count_far),
    .count_fast     (count_fast)
  );

  // LOSS OF REFERENCE
  // The toggle runs from the release of rst_n itself, so that the watchdog sees
  // reference edges while the synchronised reset is still held.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n)
      ref_toggle <= 1'b0;
    else
      ref_toggle <= ~ref_toggle;

  ref_watchdog u_watchdog (
    .clk_div    (clk_div),
    .rst_n      (rst_div_n),
    .ref_toggle (ref_toggle),
    .ack        (lor_ack),
    .ndiv_half  (ndiv_run[4:1]),
    .lor        (lor),
    .lor_set    (lor_set)
  );

  // OVERDUE REFERENCE EDGE
  inj_watchdog u_inj_watchdog (
    .clk_mod    (clk_mod),
    .rst_mod_n  (rst_mod_n),
    .clk_ref    (clk_ref),
    .rst_ref_n  (rst_ref_n),
    .clk_div    (clk_div),
    .rst_div_n  (rst_div_n),
    .rst_n      (rst_n),
    .ref_toggle (ref_toggle),
    .injecting  (injecting),
    .ndiv       (ndiv_run),
    .inj_hold   (inj_hold),
    .lost       (lost),
    .gate_hold  (gate_hold)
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
    .close_ref    (closing),
    .lor          (lor),
    .lor_set      (lor_set),
    .gate_hold    (gate_hold),
    .test_preset  (test_preset && !START_LOCKED),
    .test_out_en  (test_out_en),
    .lock         (lock),
    .out_en       (out_en),
    .cal_fail     (cal_fail),
    .closed       (closed_div)
  );

  sync_bit u_closed (.clk(clk_ref), .rst_n(rst_ref_n), .d(closed_div), .q(closed_ref));

  // CODE OUTPUTS
  assign band   = test_hold ? test_band : (band_ovr_en && !test_preset) ? band_ovr : band_run;
  assign fine   = (test_hold && !lock_start) ? test_fine : fine_run;
  assign trim   = test_hold ? test_trim : trim_run;

  // PULSE-WIDTH TRIM
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n)
      pw <= 2'd0;
    else
      pw <= test_preset ? test_pw : pw_trim;

endmodule
