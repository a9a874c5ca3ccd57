// Self-checking Icarus testbench of the FTL in the controller's test mode.
`timescale 1ns / 1ps

module logic_ftl_tb;

  logic       clk_ref = 1'b0;
  logic       clk_div = 1'b0;
  logic       clk_mod = 1'b0;
  logic       rst_n;
  logic       d_main = 1'b0;
  logic       d_pol = 1'b1;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic       test_preset = 1'b0;
  logic       test_out_en = 1'b0;
  logic [1:0] test_gear = 2'd0;
  logic [3:0] test_gain = 4'd9;
  logic [4:0] test_band = 5'd0;
  logic [6:0] test_fine = 7'd0;
  logic [4:0] test_frac = 5'd0;
  logic [1:0] test_pw = 2'd0;
  logic [5:0] test_trim = 6'd32;
  logic       test_lock = 1'b0;
  logic       test_long = 1'b0;
  logic       inj_en;
  logic       out_en;
  logic [4:0] band;
  logic [6:0] fine;
  logic [1:0] pw;
  logic [5:0] trim;
  logic       lock;
  logic       lor;
  logic       cal_fail;

  integer errors = 0;

  beaclk_ctrl dut (.*);

  // CLOCKS
  // clk_div is exactly on target at N = 16, so the count test passes in tracking.
  always #2.0 clk_ref = ~clk_ref;
  always #1.0 clk_div = ~clk_div;
  always #0.5 clk_mod = ~clk_mod;

  // DETECTOR MODEL
  // The latch outputs move 0.3 ns after the reference edge, as behind the
  // strobe. In the scripted modes the gap decisions follow a pattern and the
  // ordinary decisions are set against the next gap decision, so that every
  // gap decision is also a step under the pair rule.
  typedef enum {CONSTANT, ALTERNATE, GAP_PAIRS, GAP_SINGLE_FLIPS, GAP_AGAINST} mode_t;

  mode_t  mode       = CONSTANT;
  logic   next_early = 1'b1;
  logic   next_pol   = 1'b1;
  integer gap_count  = 0;
  logic   gap_value;

  function automatic logic gap_pattern(input integer n);
    case (mode)
      GAP_PAIRS:        gap_pattern = ((n / 2) % 2) == 0;
      GAP_SINGLE_FLIPS: gap_pattern = (n % 4) != 3;
      default:          gap_pattern = 1'b1;
    endcase
  endfunction

  // With slipping set, the polarity bit flips at every gap decision, as at a
  // slip, which keeps lock low and leaves the decisions' sign as it was.
  logic   slipping   = 1'b0;

  always @(posedge clk_ref) begin
    #0.3;
    gap_value = gap_pattern(gap_count);
    case (mode)
      ALTERNATE: next_early = ~next_early;
      GAP_PAIRS, GAP_SINGLE_FLIPS, GAP_AGAINST:
        if (dut.u_skip.slot == 4'd1) begin
          next_early = gap_value;
          gap_count  = gap_count + 1;
          if (slipping) next_pol = ~next_pol;
        end else
          next_early = ~gap_value;
      default: ;
    endcase
    d_pol  = next_pol;
    d_main = next_pol ? next_early : ~next_early;
  end

  task automatic check(input string what, input logic ok);
    if (ok !== 1'b1) begin
      $display("FAIL %s", what);
      errors = errors + 1;
    end
  endtask

  task automatic cycles(input integer count);
    repeat (count) @(posedge clk_ref);
    #0.5;
  endtask

  task automatic restart(input logic [4:0] band_code, input logic [6:0] fine_code,
                         input logic [4:0] fraction, input logic [1:0] gear);
    rst_n = 1'b0;
    test_preset = 1'b1;
    test_band = band_code;
    test_fine = fine_code;
    test_frac = fraction;
    test_gear = gear;
    cycles(3);
    rst_n = 1'b1;
  endtask

  // STEP TRACE
  // Distinct integrator steps after the count test first passes, and the
  // number of steps before lock first rose.
  integer steps [0:63];
  integer step_count = 0;
  integer lock_step = -1;
  logic   tracing = 1'b0;
  logic [18:0] last_acc = '0;

  always @(posedge clk_ref) begin
    #0.1;
    if (tracing && lock_step < 0 && dut.lock_ref)
      lock_step = step_count;
    if (tracing && dut.u_integrator.acc !== last_acc) begin
      if (step_count < 64)
        steps[step_count] = (dut.u_integrator.acc > last_acc) ? dut.u_integrator.acc - last_acc
                                                              : last_acc - dut.u_integrator.acc;
      step_count = step_count + 1;
    end
    last_acc = dut.u_integrator.acc;
  end

  integer sum;
  integer first;
  integer changed;
  integer quarter;
  integer sixteenth;
  integer sixtyfourth;

  // Gap decisions in pairs, EELL, from the test start at k = 12, with the
  // steps sorted by size into the counts below.
  task automatic gear_run(input logic slips);
    test_gain = 4'd12;
    restart(5'd11, 7'd64, 5'd0, 2'd0);
    mode = GAP_PAIRS;
    slipping = slips;
    gap_count = 0;
    step_count = 0;
    lock_step = -1;
    for (integer i = 0; i < 64; i++) steps[i] = 0;
    @(negedge dut.u_seq.ftl_hold);
    @(posedge dut.u_lock.count_ok);
    tracing = 1'b1;
    cycles(200);
    tracing = 1'b0;
    mode = CONSTANT;
    slipping = 1'b0;
    next_pol = 1'b1;
    test_gain = 4'd9;
    quarter = 0;
    sixteenth = 0;
    sixtyfourth = 0;
    first = 0;
    for (integer i = 0; i < 50; i++)
      if (steps[i] == 1024) begin
        quarter++;
        check($sformatf("1/4 LSB step %0d after a smaller one", i), sixteenth == 0);
      end else if (steps[i] == 256) sixteenth++;
      else if (steps[i] == 64) sixtyfourth++;
      else if (steps[i] == 8) begin
        if (first == 0) first = i;
      end else
        check($sformatf("step %0d is %0d", i, steps[i]), 1'b0);
  endtask

  initial begin
    // RESET VALUES
    // Reset falls from unknown before any clock edge, as at power-up.
    #0.01 rst_n = 1'b0;
    #0.1;
    check("known before the first clock",
          !$isunknown({inj_en, out_en, band, fine, pw, lock, lor, cal_fail, reg_rdata}) && !$isunknown(trim));
    check("reset values before the first clock",
          {inj_en, out_en, band, fine, pw, trim, lock, lor, cal_fail} ===
          {1'b0, 1'b0, 5'd16, 7'd64, 2'd0, beaclk_pkg::TRIM_RESET, 1'b0, 1'b0, 1'b0});

    // PRESET HOLD
    // The injection enable is a flop on the falling edge of clk_ref, which
    // takes the preset hold from the first falling edge in reset.
    test_preset = 1'b1;
    test_band = 5'd11;
    test_fine = 7'd40;
    test_pw = 2'd2;
    test_trim = 6'd40;
    test_out_en = 1'b1;
    @(negedge clk_ref);
    #0.1;
    check("preset hold drives the codes and injection in reset",
          {inj_en, band, fine} === {1'b1, 5'd11, 7'd40});
    restart(5'd11, 7'd40, 5'd0, 2'd0);
    cycles(12);
    check("preset band after reset", band === 5'd11);
    check("pw follows the test trim", pw === 2'd2);
    check("strobe trim starts at the test preset", trim >= 6'd38 && trim <= 6'd42);
    check("out_en follows the test input", out_en === 1'b1);

    // SKIP PHASE
    // The 2nd, 6th and 10th rising edges after rst_n rises meet no injection.
    rst_n = 1'b0;
    cycles(3);
    @(negedge clk_ref);
    rst_n = 1'b1;
    first = 0;
    changed = 0;
    for (integer i = 1; i <= 12; i++) begin
      @(posedge clk_ref);
      if (inj_en !== 1'b1) begin
        if (first == 0) first = i;
        changed++;
      end
    end
    check($sformatf("first skipped edge %0d after rst_n rises", first), first == 2);
    check($sformatf("three skipped edges in twelve (%0d)", changed), changed == 3);

    // GEARS
    // A reversal is a sign held for two gap decisions, so 1/4 LSB until four
    // reversals with the count on target, then exactly eight steps each of
    // 1/16 and 1/64, then 2^-9 at k = 12, while a slip at every gap decision
    // keeps lock low.
    gear_run(1'b1);
    check($sformatf("1/4 LSB gear used (%0d steps)", quarter), quarter >= 1 && quarter <= 9);
    check($sformatf("eight 1/16 LSB steps (%0d)", sixteenth), sixteenth == 8);
    check($sformatf("eight 1/64 LSB steps (%0d)", sixtyfourth), sixtyfourth == 8);
    check($sformatf("2^-9 steps follow (from step %0d)", first), first == quarter + 16);
    check($sformatf("no lock while slipping (from step %0d)", lock_step), lock_step < 0);

    // Without the slips lock rises in the 1/64 LSB gear, which moves the FTL
    // to 2^-9 on the next edge, so at most one 1/64 LSB step follows lock.
    gear_run(1'b0);
    check($sformatf("eight 1/16 LSB steps before lock (%0d)", sixteenth), sixteenth == 8);
    check($sformatf("lock in the 1/64 LSB gear (%0d 1/64 LSB steps, lock from step %0d)", sixtyfourth, lock_step),
          sixtyfourth >= 1 && sixtyfourth < 8 && lock_step >= quarter + 8 && lock_step <= quarter + 8 + sixtyfourth);
    check($sformatf("2^-9 steps from lock (from step %0d, lock from step %0d)", first, lock_step),
          first == quarter + 8 + sixtyfourth && first <= lock_step + 1);

    // SINGLE FLIPS
    // One late gap decision in every four early ones is no reversal.
    restart(5'd11, 7'd40, 5'd0, 2'd0);
    mode = GAP_SINGLE_FLIPS;
    gap_count = 0;
    @(negedge dut.u_seq.ftl_hold);
    @(posedge dut.u_lock.count_ok);
    cycles(160);
    check($sformatf("single flips leave the 1/4 LSB gear (%0d)", dut.u_integrator.gear),
          dut.u_integrator.gear == 2'd0);
    mode = CONSTANT;
    next_early = 1'b1;

    // LATENCY
    // The first late gap decision after the hold, from 40.0, shows first as
    // fine 39 two to four cycles after its strobe, the launch slot and the
    // clk_mod crossing included. The count starts at the strobe.
    restart(5'd11, 7'd40, 5'd0, 2'd0);
    next_early = 1'b0;
    @(negedge dut.u_seq.ftl_hold);
    #0.5;
    while (dut.u_skip.slot !== 4'd1) cycles(1);
    changed = 0;
    for (integer i = 2; i <= 8; i++) begin
      @(posedge clk_ref);
      for (integer j = 0; j < 4; j++) begin
        @(posedge clk_mod);
        #0.1;
        if (changed == 0 && fine == 7'd39) changed = i;
      end
    end
    check($sformatf("gap decision to code latency (%0d cycles)", changed), changed >= 2 && changed <= 4);

    // POLARITY
    restart(5'd11, 7'd40, 5'd0, 2'd0);
    next_pol = 1'b0;
    next_early = 1'b1;
    cycles(80);
    check($sformatf("early in the falling lock (%0d)", fine), fine > 7'd42);
    next_early = 1'b0;
    cycles(100);
    check($sformatf("late in the falling lock (%0d)", fine), fine < 7'd40);
    next_pol = 1'b1;

    // SATURATION
    restart(5'd11, 7'd126, 5'd31, 2'd0);
    next_early = 1'b1;
    cycles(40);
    check("top rail acc", dut.u_integrator.acc === 19'h7ffff);
    check("top rail fine", fine === 7'd127);
    restart(5'd11, 7'd1, 5'd2, 2'd0);
    next_early = 1'b0;
    cycles(40);
    check("bottom rail acc", dut.u_integrator.acc === 19'd0);
    check("bottom rail fine", fine === 7'd0);

    // GAIN CLAMP
    // A gain of 15 steps as 12, 8 units of 2^-12 LSB a gap decision at M = 4.
    test_gain = 4'd15;
    restart(5'd11, 7'd50, 5'd0, 2'd3);
    mode = GAP_AGAINST;
    cycles(20);
    sum = dut.u_integrator.acc - 19'd204800;
    check($sformatf("gain above 12 clamps (%0d)", sum), sum >= 8 && sum <= 24 && sum % 8 == 0);
    mode = CONSTANT;

    // MODULATOR AVERAGE
    // Alternating decisions put the same sign on the ordinary decision and the
    // gap decision two edges later, so the integrator holds at 37 + 22/32, and
    // the dithered modulator averages to it within 2^-8.
    test_gain = 4'd12;
    restart(5'd11, 7'd37, 5'd22, 2'd3);
    mode = ALTERNATE;
    cycles(16);
    sum = 0;
    for (integer i = 0; i < 4096; i++) begin
      @(posedge clk_mod);
      #0.1 sum = sum + fine;
    end
    mode = CONSTANT;
    check($sformatf("modulator average (%0d / 4096)", sum),
          sum >= 37 * 4096 + 2800 && sum <= 37 * 4096 + 2832);

    if (errors != 0) $fatal(1, "FAILED %0d checks", errors);
    $display("PASS");
    $finish;
  end

endmodule
