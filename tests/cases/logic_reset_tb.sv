// Icarus reset test of the whole controller with its clocks running.
`timescale 1ns / 1ps

module logic_reset_tb;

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
  logic       inj_en;
  logic       out_en;
  logic [4:0] band;
  logic [6:0] fine;
  logic [1:0] pw;
  logic [5:0] trim;
  logic       lock;
  logic       lor;
  logic       cal_fail;

  localparam int OUTPUT_BITS = 25;
  localparam int REGISTERS   = 12;

  beaclk_ctrl dut (
    .clk_ref     (clk_ref),
    .clk_div     (clk_div),
    .clk_mod     (clk_mod),
    .rst_n       (rst_n),
    .d_main      (d_main),
    .d_pol       (d_pol),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_we      (reg_we),
    .reg_rdata   (reg_rdata),
    .test_preset (1'b0),
    .test_out_en (1'b0),
    .test_gear   (2'd0),
    .test_gain   (4'd0),
    .test_band   (5'd0),
    .test_fine   (7'd0),
    .test_frac   (5'd0),
    .test_pw     (2'd0),
    .test_trim   (6'd0),
    .test_lock   (1'b0),
    .test_long   (1'b0),
    .inj_en      (inj_en),
    .out_en      (out_en),
    .band        (band),
    .fine        (fine),
    .pw          (pw),
    .trim        (trim),
    .lock        (lock),
    .lor         (lor),
    .cal_fail    (cal_fail)
  );

  // CLOCKS
  // clk_div and clk_mod are not locked to clk_ref, as from a free-running ring.
  always #2.0 clk_ref = ~clk_ref;
  always #0.93 clk_div = ~clk_div;
  always #0.465 clk_mod = ~clk_mod;
  always @(posedge clk_ref) #0.3 d_main = ~d_main;

  // UNKNOWN BITS
  // A bit counts once however often it is unknown.
  logic [OUTPUT_BITS-1:0] unknown = '0;
  logic [7:0]             unknown_read [REGISTERS];
  integer                 samples = 0;

  task automatic sample;
    logic [OUTPUT_BITS-1:0] outputs;
    outputs = {inj_en, out_en, band, fine, pw, trim, lock, lor, cal_fail};
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
    for (int address = 0; address < REGISTERS; address++) begin
      reg_addr = 4'(address);
      #0.01;
      for (int i = 0; i < 8; i++)
        if (reg_rdata[i] === 1'bx || reg_rdata[i] === 1'bz) unknown_read[address][i] = 1'b1;
    end
    samples = samples + 1;
  endtask

  integer count;

  initial begin
    for (int address = 0; address < REGISTERS; address++) unknown_read[address] = '0;

    // RESET WITH CLOCKS RUNNING
    // rst_n starts unknown, as at power-up, and is asserted between clock edges.
    #10.1 rst_n = 1'b0;
    #1;
    repeat (4) begin
      sample();
      @(negedge clk_ref);
    end
    rst_n = 1'b1;

    // AFTER RELEASE
    repeat (400) begin
      @(negedge clk_ref);
      sample();
    end

    count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (unknown[i]) count++;
    for (int address = 0; address < REGISTERS; address++)
      for (int i = 0; i < 8; i++)
        if (unknown_read[address][i]) count++;
    if (unknown != '0) $display("UNKNOWN ports %b", unknown);
    for (int address = 0; address < REGISTERS; address++)
      if (unknown_read[address] != '0) $display("UNKNOWN register %0d bits %b", address, unknown_read[address]);
    $display("outputs_checked = %0d", OUTPUT_BITS + 8 * REGISTERS);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", count);
    $finish(0);
  end

endmodule
