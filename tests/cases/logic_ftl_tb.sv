// Self-checking Icarus testbench of the FTL gears, saturation, latency and modulator.
`timescale 1ns / 1ps

module logic_ftl_tb;

  logic       clk_ref = 1'b0;
  logic       clk_div = 1'b0;
  logic       rst_n;
  logic       d_main = 1'b0;
  logic       d_pol = 1'b1;
  logic       preset_start = 1'b0;
  logic       out_en_force = 1'b0;
  logic [1:0] gear_sel = 2'd0;
  logic [3:0] gain = 4'd9;
  logic [4:0] preset_band = 5'd0;
  logic [6:0] preset_fine = 7'd0;
  logic [4:0] preset_frac = 5'd0;
  logic [1:0] pw_trim = 2'd0;
  logic       inj_en;
  logic       out_en;
  logic [4:0] band;
  logic [6:0] fine;
  logic [1:0] pw;

  integer errors = 0;

  beaclk_ctrl dut (.*);

  always #2.0 clk_ref = ~clk_ref;
  always #0.9 clk_div = ~clk_div;

  // DETECTOR MODEL
  // The latch outputs move 0.3 ns after the reference edge, as behind the strobe.
  logic next_early = 1'b1;
  logic next_pol   = 1'b1;

  always @(posedge clk_ref) begin
    #0.3;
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
    preset_start = 1'b1;
    preset_band = band_code;
    preset_fine = fine_code;
    preset_frac = fraction;
    gear_sel = gear;
    cycles(3);
    rst_n = 1'b1;
  endtask

  // ACCUMULATOR TRACE
  // Every decision below moves the integrator, so its distinct values give
  // the step sequence without depending on the pipeline alignment.
  integer trace [0:63];
  integer trace_count = 0;
  logic [18:0] last_acc = '0;

  always @(posedge clk_ref) begin
    #0.1;
    if (dut.u_integrator.acc !== last_acc) begin
      if (trace_count < 64) trace[trace_count] = dut.u_integrator.acc;
      trace_count = trace_count + 1;
      last_acc = dut.u_integrator.acc;
    end
  end

  integer expected [0:19];
  integer sum;
  integer f1;
  integer f2;
  integer f3;

  initial begin
    // RESET VALUES
    // Reset falls from unknown before any clock edge, as at power-up.
    #0.01 rst_n = 1'b0;
    #0.1;
    check("known before the first clock", !$isunknown({inj_en, out_en, band, fine, pw}));
    check("reset values before the first clock",
          {inj_en, out_en, band, fine, pw} === {1'b0, 1'b0, 5'd16, 7'd64, 2'd0});
    cycles(4);
    check("reset band", band === 5'd16);
    check("reset fine", fine === 7'd64);
    check("reset inj_en", inj_en === 1'b0);
    check("reset out_en", out_en === 1'b0);
    check("reset pw", pw === 2'd0);

    // NO PRESET
    rst_n = 1'b1;
    pw_trim = 2'd2;
    out_en_force = 1'b1;
    cycles(12);
    check("idle inj_en", inj_en === 1'b0);
    check("idle band", band === 5'd16);
    check("idle fine", fine === 7'd64);
    check("pw follows trim", pw === 2'd2);
    check("out_en follows force", out_en === 1'b1);

    // GEARS
    // E L E L E in each gear: four reversals in 1 LSB, 1/8 and 1/64, then k = 9
    restart(5'd11, 7'd64, 5'd0, 2'd0);
    @(posedge dut.inj_run);
    #0.2;
    trace_count = 0;
    last_acc = dut.u_integrator.acc;
    check("preset band", band === 5'd11);
    check("preset acc", dut.u_integrator.acc === 19'd262144);
    for (integer i = 0; i < 20; i++) begin
      @(posedge clk_ref);
      next_early = (i % 5) % 2 == 0;
    end
    next_early = 1'b1;
    cycles(6);
    expected = '{266240, 262144, 266240, 262144, 266240,
                 266752, 266240, 266752, 266240, 266752,
                 266816, 266752, 266816, 266752, 266816,
                 266824, 266816, 266824, 266816, 266824};
    for (integer i = 0; i < 20; i++)
      check($sformatf("gear step %0d (%0d, expected %0d)", i, trace[i], expected[i]),
            trace[i] == expected[i]);

    // LATENCY
    // Late from strobe n shows first as a lower fine code at edge n + 3.
    restart(5'd11, 7'd40, 5'd0, 2'd0);
    check("preset hold drives the codes and injection",
          {inj_en, band, fine} === {1'b1, 5'd11, 7'd40});
    next_early = 1'b1;
    cycles(10);
    @(posedge clk_ref);
    next_early = 1'b0;
    @(posedge clk_ref);
    #0.5 f1 = fine;
    next_early = 1'b1;
    @(posedge clk_ref);
    #0.5 f2 = fine;
    @(posedge clk_ref);
    #0.5 f3 = fine;
    check($sformatf("latency rise (%0d, %0d)", f1, f2), f2 == f1 + 1);
    check($sformatf("latency fall (%0d, %0d)", f2, f3), f3 == f2 - 1);

    // POLARITY
    restart(5'd11, 7'd40, 5'd0, 2'd0);
    next_pol = 1'b0;
    next_early = 1'b1;
    cycles(20);
    check($sformatf("early in the falling lock (%0d)", fine), fine > 7'd50);
    next_early = 1'b0;
    cycles(30);
    check($sformatf("late in the falling lock (%0d)", fine), fine < 7'd30);
    next_pol = 1'b1;

    // SATURATION
    restart(5'd11, 7'd126, 5'd31, 2'd0);
    next_early = 1'b1;
    cycles(10);
    check("top rail acc", dut.u_integrator.acc === 19'h7ffff);
    check("top rail fine", fine === 7'd127);
    restart(5'd11, 7'd1, 5'd2, 2'd0);
    next_early = 1'b0;
    cycles(10);
    check("bottom rail acc", dut.u_integrator.acc === 19'd0);
    check("bottom rail fine", fine === 7'd0);

    // GAIN CLAMP
    gain = 4'd15;
    restart(5'd11, 7'd50, 5'd0, 2'd3);
    next_early = 1'b1;
    @(posedge dut.inj_run);
    cycles(8);
    check($sformatf("gain above 12 clamps (%0d)", dut.u_integrator.acc),
          dut.u_integrator.acc > 19'd204800 && dut.u_integrator.acc < 19'd204800 + 19'd16);
    gain = 4'd9;

    // MODULATOR AVERAGE
    // Alternating decisions at k = 12 hold the integrator at 37 + 22/32 within 2^-12.
    gain = 4'd12;
    restart(5'd11, 7'd37, 5'd22, 2'd3);
    @(posedge dut.inj_run);
    sum = 0;
    for (integer i = 0; i < 1024; i++) begin
      @(posedge clk_ref);
      next_early = ~next_early;
      #0.5 sum = sum + fine;
    end
    check($sformatf("modulator average (%0d / 1024)", sum),
          sum >= 37 * 1024 + 702 && sum <= 37 * 1024 + 706);

    if (errors != 0) $fatal(1, "FAILED %0d checks", errors);
    $display("PASS");
    $finish;
  end

endmodule
