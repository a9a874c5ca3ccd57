// Self-checking testbench of the loop wrapper's test start in lock, with the transistor runs' timing.
`timescale 1ns / 1ps

module logic_lock_start_tb;

  localparam real T_REF      = 1.0;      // ns, reference edge 0
  localparam real REF_PERIOD = 4.0;
  localparam real RESET_END  = 0.52;
  localparam real STROBE     = 0.3;      // latch outputs move this long after a reference edge
  localparam real WAKE_START = 0.002;
  localparam real WAKE_END   = 0.012;
  localparam real QUIET      = 20.0;     // clocks stopped and reset low between cases
  localparam int  LAST_COUNTED = 10;
  localparam real MEAN_LIMIT = 0.05;     // LSB, counted cycles 1 to 4 against the preset
  localparam real MOVE       = 0.5;      // LSB, two gap decisions of 1/4 LSB
  localparam real MOVE_LIMIT = 0.13;
  localparam int  GAIN       = 9;
  localparam int  BAND       = 10;
  localparam int  TRIM       = 32;

  typedef enum {EARLY, LATE, PAIRS} decisions_t;

  // WRAPPER
  logic       clk_ref = 1'b0;
  logic       clk_div = 1'b0;
  logic       clk_mod = 1'b0;
  logic       rst_n;
  logic       d_main = 1'b1;
  logic       d_pol = 1'b1;
  logic       test_preset = 1'b1;
  logic       test_out_en = 1'b1;
  logic [1:0] test_gear = 2'd0;
  logic [3:0] test_gain = 4'(GAIN);
  logic [4:0] test_band = 5'(BAND);
  logic [6:0] test_fine = 7'd55;
  logic [4:0] test_frac = 5'd0;
  logic [1:0] test_pw = 2'd0;
  logic [5:0] test_trim = 6'(TRIM);
  logic       test_lock = 1'b1;
  logic       test_long = 1'b0;
  logic [40:0] vector;
  logic [21:0] out;
  logic        inj_en;
  logic [4:0]  band;
  logic [6:0]  fine;
  logic [5:0]  trim;

  assign vector = {clk_ref, clk_div, clk_mod, rst_n, d_main, d_pol, test_preset, test_out_en, test_gear, test_gain,
                   test_band, test_fine, test_frac, test_pw, test_trim, test_lock, test_long};
  assign inj_en = out[21];
  assign band   = out[19:15];
  assign fine   = out[14:8];
  assign trim   = out[5:0];

  beaclk_cosim dut (.in_head(vector[40:32]), .in(vector[31:0]), .out(out));

  // FINE CODE RECORD
  // Every change of the fine pins in the present case, for time means.
  real    change_time [0:4095];
  integer change_code [0:4095];
  integer changes = 0;
  logic   recording = 1'b0;
  real    base = 0.0;

  always @(fine)
    if (recording && changes < 4096) begin
      change_time[changes] = $realtime;
      change_code[changes] = fine;
      changes = changes + 1;
    end

  function automatic real edge_time(input integer k);
    edge_time = base + T_REF + REF_PERIOD * k;
  endfunction

  function automatic real mean_fine(input real from, input real to);
    real total;
    real start;
    real stop;
    total = 0.0;
    for (integer i = 0; i < changes; i++) begin
      start = (change_time[i] > from) ? change_time[i] : from;
      stop  = (i + 1 < changes && change_time[i + 1] < to) ? change_time[i + 1] : to;
      if (stop > start)
        total = total + change_code[i] * (stop - start);
    end
    mean_fine = total / (to - from);
  endfunction

  // Fine code at a time, from the record.
  function automatic integer code_at(input real moment);
    code_at = -1;
    for (integer i = 0; i < changes; i++)
      if (change_time[i] <= moment)
        code_at = change_code[i];
  endfunction

  // CHECKS
  integer checks = 0;
  integer failures = 0;

  task automatic check(input string name, input logic ok, input string detail);
    checks = checks + 1;
    if (ok === 1'b1)
      $display("PASS %s (%s)", name, detail);
    else begin
      $display("MISS %s (%s)", name, detail);
      failures = failures + 1;
    end
  endtask

  function automatic real magnitude(input real value);
    magnitude = (value < 0.0) ? -value : value;
  endfunction

  // DECK STIMULUS
  // clk_div (ring/8) and clk_mod (ring/4) rise together at the case's start,
  // rst_n rises at 0.52 ns, a wake pulse on clk_ref comes in reset, and
  // reference edge k rises at 1 ns + 4 ns k. The detectors' latches move 0.3 ns
  // after every edge, and early reads d_main == d_pol.
  integer skip_period = 4;
  decisions_t decisions = EARLY;
  logic   polarity = 1'b1;
  integer inj_low [0:63];
  integer trim_moves = 0;
  integer band_moves = 0;

  function automatic logic gap_edge(input integer k);
    gap_edge = k % skip_period == 2;
  endfunction

  function automatic logic early_at(input integer k);
    case (decisions)
      EARLY:   early_at = 1'b1;
      LATE:    early_at = 1'b0;
      default: early_at = !gap_edge(k);
    endcase
  endfunction

  always @(trim)
    if (recording && $realtime > base + WAKE_END && trim !== 6'(TRIM))
      trim_moves = trim_moves + 1;

  always @(band)
    if (recording && $realtime > base + WAKE_END && band !== 5'(BAND))
      band_moves = band_moves + 1;

  task automatic run(input integer ndiv, input real phase, input integer last_edge);
    real half;
    real stop;
    rst_n = 1'b0;
    clk_ref = 1'b0;
    clk_div = 1'b0;
    clk_mod = 1'b0;
    recording = 1'b0;
    #(QUIET);
    base = $realtime;
    changes = 0;
    trim_moves = 0;
    band_moves = 0;
    change_time[0] = base;
    change_code[0] = fine;
    changes = 1;
    recording = 1'b1;
    half = 16.0 / ndiv;
    stop = base + T_REF + REF_PERIOD * (last_edge + 0.5);
    d_pol = polarity;
    d_main = polarity ? early_at(0) : !early_at(0);
    fork
      begin
        #(WAKE_START) clk_ref = 1'b1;
        #(WAKE_END - WAKE_START) clk_ref = 1'b0;
        #(T_REF - WAKE_END);
        for (integer k = 0; k <= last_edge; k++) begin
          inj_low[k] = (inj_en === 1'b0);
          clk_ref = 1'b1;
          #(REF_PERIOD / 2) clk_ref = 1'b0;
          #(REF_PERIOD / 2);
        end
      end
      begin
        #(RESET_END) rst_n = 1'b1;
      end
      begin
        #(phase);
        while ($realtime < stop) begin
          clk_div = 1'b1;
          #(half) clk_div = 1'b0;
          #(half);
        end
      end
      begin
        #(phase);
        while ($realtime < stop) begin
          clk_mod = 1'b1;
          #(half / 2) clk_mod = 1'b0;
          #(half / 2);
        end
      end
      begin
        #(T_REF + STROBE);
        for (integer k = 0; k <= last_edge; k++) begin
          d_pol  = polarity;
          d_main = polarity ? early_at(k) : !early_at(k);
          #(REF_PERIOD);
        end
      end
    join
    recording = 1'b0;
  endtask

  // CASES
  integer case_fine;
  real    preset;
  real    value;
  real    arrival;
  integer early_code [0:4095];
  real    early_time [0:4095];
  integer early_changes;
  integer bad;
  string  tag;

  // First time the modulator's level leaves the preset by more than the
  // dither, 1/8 LSB.
  real    level_left = -1.0;
  real    level_value;

  always @(dut.u_ctrl.u_modulator.level) begin
    level_value = dut.u_ctrl.u_modulator.level / 4096.0;
    if (recording && level_left < 0.0 && $realtime > base + T_REF && magnitude(level_value - preset) > 0.125)
      level_left = $realtime;
  end

  task automatic start_checks(input string name);
    // Through the lead cycle the pins carry the preset's whole code, or the
    // next one up once the modulator runs, never a reset code.
    bad = 0;
    for (integer i = 0; i < changes; i++)
      if (change_time[i] > base + WAKE_END && change_time[i] < edge_time(1)
          && change_code[i] != case_fine && change_code[i] != case_fine + 1)
        bad = bad + 1;
    check({"start_code_", name}, code_at(base + WAKE_END + 0.001) == case_fine && bad == 0,
          $sformatf("fine %0d after the wake, %0d other codes before edge 1",
                    code_at(base + WAKE_END + 0.001), bad));
    bad = 0;
    for (integer k = 0; k <= LAST_COUNTED; k++)
      if (inj_low[k] != (k % 4 == 1))
        bad = bad + 1;
    check({"injection_", name}, bad == 0, $sformatf("%0d edges off the skip pattern 1, 5, 9", bad));
    check({"band_trim_", name}, band_moves == 0 && trim_moves == 0,
          $sformatf("band left the preset %0d times, trim %0d times", band_moves, trim_moves));
  endtask

  task automatic set_preset(input integer fine_code, input integer fraction, input integer gear,
                            input logic lock, input logic long);
    case_fine = fine_code;
    preset = fine_code + fraction / 32.0;
    test_fine = 7'(fine_code);
    test_frac = 5'(fraction);
    test_gear = 2'(gear);
    test_lock = lock;
    test_long = long;
    skip_period = long ? 16 : 4;
  endtask

  // One direction of a start in lock in the first gear, with its checks.
  task automatic lock_run(input string name, input integer ndiv, input decisions_t kind, input logic pol);
    real mean;
    decisions = kind;
    polarity = pol;
    level_left = -1.0;
    run(ndiv, 0.0, LAST_COUNTED + 1);
    mean = mean_fine(edge_time(1), edge_time(5));
    check({"mean_", name}, magnitude(mean - preset) <= MEAN_LIMIT,
          $sformatf("cycles 1 to 4 average %.4f against %.4f", mean, preset));
    value = mean_fine(edge_time(LAST_COUNTED), edge_time(LAST_COUNTED + 1)) - preset;
    check({"move_", name}, magnitude(value - (kind == EARLY ? MOVE : -MOVE)) <= MOVE_LIMIT,
          $sformatf("cycle 10 moved %.4f LSB", value));
    arrival = level_left - base;
    check({"arrival_", name}, arrival > T_REF + 5 * REF_PERIOD && arrival < T_REF + 7 * REF_PERIOD,
          $sformatf("first gap decision reached the modulator at %.3f ns, edge 5 at %.3f ns", arrival,
                    T_REF + 5 * REF_PERIOD));
    start_checks(name);
    for (integer k = 1; k <= LAST_COUNTED; k++)
      $display("cycle_mean_%s_%0d = %.4f", name, k, mean_fine(edge_time(k), edge_time(k + 1)));
  endtask

  task automatic lock_case(input integer fine_code, input integer fraction, input integer ndiv);
    set_preset(fine_code, fraction, 0, 1'b1, 1'b0);
    tag = $sformatf("n%0d_%0d_%0d", ndiv, fine_code, fraction);
    lock_run({"early_", tag}, ndiv, EARLY, 1'b1);
    early_changes = changes;
    for (integer i = 0; i < changes; i++) begin
      early_time[i] = change_time[i] - base;
      early_code[i] = change_code[i];
    end
    lock_run({"late_", tag}, ndiv, LATE, 1'b1);

    // Up to edge 5 the pins do not depend on the decisions.
    bad = 0;
    for (integer i = 0; i < changes || i < early_changes; i++)
      if ((i < changes && change_time[i] - base <= T_REF + 5 * REF_PERIOD)
          || (i < early_changes && early_time[i] <= T_REF + 5 * REF_PERIOD))
        if (i >= changes || i >= early_changes || early_code[i] != change_code[i]
            || magnitude(early_time[i] - (change_time[i] - base)) > 0.0005)
          bad = bad + 1;
    check({"untouched_", tag}, bad == 0, $sformatf("%0d fine changes differ before edge 5", bad));
  endtask

  integer acc_start;
  integer acc_end;
  integer acc_held;
  integer trim_end;
  integer first_move;
  real    worst;
  integer worst_fraction;
  integer over;

  initial begin
    // INJECTION IN RESET
    // Reset alone, with no clock edge yet, must define inj_en under the test straps.
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #(QUIET / 2);
    check("inj_en_defined_in_reset", inj_en === 1'b1, $sformatf("inj_en %b in reset before any clock edge", inj_en));

    // START IN LOCK, FIRST GEAR
    for (integer n = 14; n <= 18; n++) begin
      lock_case(55, 0, n);
      lock_case(55, 7, n);
      lock_case(55, 16, n);
      lock_case(55, 31, n);
      lock_case(70, 4, n);
    end

    // EVERY FRACTION
    for (integer n = 14; n <= 18; n++) begin
      worst = 0.0;
      worst_fraction = 0;
      over = 0;
      for (integer fraction = 0; fraction < 32; fraction++) begin
        set_preset(55, fraction, 0, 1'b1, 1'b0);
        decisions = EARLY;
        polarity = 1'b1;
        run(n, 0.0, 5);
        value = mean_fine(edge_time(1), edge_time(5)) - preset;
        $display("mean_error_n%0d_55_%0d = %.4f", n, fraction, value);
        if (magnitude(value) > MEAN_LIMIT)
          over = over + 1;
        if (magnitude(value) > worst) begin
          worst = magnitude(value);
          worst_fraction = fraction;
        end
      end
      check($sformatf("mean_every_fraction_n%0d", n), over == 0,
            $sformatf("%0d of 32 fractions beyond %.2f LSB, worst %.4f at 55 + %0d/32", over, MEAN_LIMIT,
                      worst, worst_fraction));
    end

    // FALLING LOCK
    // Both latch outputs invert, so early reads d_main == d_pol = 0.
    set_preset(55, 0, 0, 1'b1, 1'b0);
    lock_run("falling_early_n16_55_0", 16, EARLY, 1'b0);

    // LONG SKIP PERIOD
    // Tracking gear and trim running from the start, M = 16 from the first
    // pattern. Ordinary decisions early and gap decisions late, so the trim
    // steps down on every ordinary decision and the FTL down on every gap
    // decision that has an ordinary one before it: those of edges 18 and 34.
    // The trim's last gear steps half a code on each of the 34 ordinary
    // decisions read up to edge 41.
    set_preset(55, 7, 3, 1'b1, 1'b1);
    decisions = PAIRS;
    polarity = 1'b1;
    run(16, 0.0, 41);
    bad = 0;
    for (integer k = 0; k <= 41; k++)
      if (inj_low[k] != (k == 1 || k == 17 || k == 33))
        bad = bad + 1;
    check("long_skips_n16", bad == 0, $sformatf("%0d of edges 0 to 41 off the skips at 1, 17 and 33", bad));
    check("long_gear_n16", dut.u_ctrl.u_integrator.gear == 2'd3,
          $sformatf("FTL gear %0d at edge 41", dut.u_ctrl.u_integrator.gear));
    acc_start = (55 * 32 + 7) * 128;
    acc_end = dut.u_ctrl.u_integrator.acc;
    check("long_ftl_n16", acc_end == acc_start - 512,
          $sformatf("integrator moved %0d units of 2^-12 LSB, -512 expected", acc_end - acc_start));
    trim_end = trim;
    check("long_trim_n16", trim_end == TRIM - 17, $sformatf("trim %0d at edge 41 from %0d", trim_end, TRIM));

    // TODAY'S TEST START
    // Without test_lock the presets are held on the pins up to the 8th edge
    // and the FTL holds for 16 cycles in its first gear.
    set_preset(55, 7, 0, 1'b0, 1'b0);
    decisions = EARLY;
    polarity = 1'b1;
    acc_held = 1;
    fork
      run(16, 0.0, 21);
      begin
        #(QUIET);
        #(T_REF + 2 * REF_PERIOD + 1.0);
        repeat (16) begin
          if (dut.u_ctrl.u_integrator.acc != (55 * 32 + 7) * 128)
            acc_held = 0;
          #(REF_PERIOD);
        end
      end
    join
    first_move = -1;
    for (integer i = changes - 1; i >= 0; i--)
      if (change_time[i] > base + WAKE_END && change_code[i] != 55)
        first_move = i;
    check("hold_n16_55_7", first_move >= 0 && change_time[first_move] >= edge_time(7)
          && change_time[first_move] < edge_time(12),
          $sformatf("fine first leaves 55 at %.3f ns, edge 7 at %.3f ns",
                    first_move >= 0 ? change_time[first_move] - base : -1.0, T_REF + 7 * REF_PERIOD));
    check("ftl_hold_n16_55_7", acc_held == 1
          && dut.u_ctrl.u_integrator.acc == (55 * 32 + 7) * 128 + 1024,
          $sformatf("held from edge 2 to 17: %0d, %0d units of 2^-12 LSB above the preset at edge 21",
                    acc_held, dut.u_ctrl.u_integrator.acc - (55 * 32 + 7) * 128));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
