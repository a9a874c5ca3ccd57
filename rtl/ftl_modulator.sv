// First-order delta-sigma modulator from the integrator to the fine code, on clk_mod.
module ftl_modulator
  import beaclk_pkg::*;
(
  input  logic                clk_ref,
  input  logic                rst_ref_n,
  input  logic [ACC_BITS-1:0] value,
  input  logic                dither_en,      // tracking, not a search or override code
  input  logic                preset_en,      // static: run on the preset from reset
  input  logic [ACC_BITS-1:0] preset,
  input  logic                clk_mod,
  input  logic                rst_mod_n,
  output logic [INT_BITS-1:0] fine
);

  // Half an LSB and a further 1/64, half a step of the preset's 1/32 grid, so
  // that the preset's own sums never land on the carry. Rounding up, not down,
  // makes up a little for the whole code that the pins hold until the first
  // sample.
  localparam logic [FRAC_BITS-1:0] START_RESIDUE = (FRAC_BITS'(1) << (FRAC_BITS - 1))
                                                   + (FRAC_BITS'(1) << (FRAC_BITS - 6));

  logic [1:0]          slot;
  logic [1:0]          launch_slot;
  logic [14:0]         lfsr;
  logic [FRAC_BITS:0]  dithered;
  logic [INT_BITS-1:0] value_code;
  logic [FRAC_BITS-1:0] value_fraction;
  logic [ACC_BITS-1:0] launch;
  logic                request;
  logic [ACC_BITS-1:0] held;
  logic                request_sync;
  logic                request_last;
  logic [ACC_BITS-1:0] taken;
  logic                primed;
  logic [ACC_BITS-1:0] start_level;
  logic [INT_BITS-1:0] fine_code;
  logic [ACC_BITS-1:0] level;
  logic [FRAC_BITS-1:0] residue;
  logic [FRAC_BITS-1:0] carried;
  logic [FRAC_BITS:0]  sum;
  logic [INT_BITS:0]   code;

  // DITHER
  // The FTL's steps leave the value on a grid of 1/64 LSB, where the
  // modulator's pattern repeats every 64 clk_mod cycles, exactly one skip
  // pattern at M = 16 and N = 16. The pattern then meets every free-running
  // gap at the same place, and its quantisation error of up to 1.5 ps reads as
  // a steady drift. A random offset below 1/64 LSB, new at every launch, moves
  // the pattern from one skip pattern to the next. It stays inside the integer
  // code, and a value without a fraction, which the modulator holds exactly,
  // is left as it is.
  assign value_code     = value[ACC_BITS-1:FRAC_BITS];
  assign value_fraction = value[FRAC_BITS-1:0];
  assign dithered       = {1'b0, value_fraction} + (FRAC_BITS + 1)'(lfsr[5:0]);

  always_comb
    if (!dither_en || value_fraction == '0)
      launch = value;
    else if (dithered <= (FRAC_BITS + 1)'(32))
      launch = {value_code, FRAC_BITS'(1)};
    else if (dithered - (FRAC_BITS + 1)'(32) > (FRAC_BITS + 1)'({FRAC_BITS{1'b1}}))
      launch = {value_code, {FRAC_BITS{1'b1}}};
    else
      launch = {value_code, FRAC_BITS'(dithered - (FRAC_BITS + 1)'(32))};

  // LAUNCH ON CLK_REF
  // The value is launched on every third reference cycle and held for three.
  // Synchroniser and capture take at most four clk_mod edges, one of them lost
  // to metastability, so the held value is stable at capture for any clk_mod
  // above 333 MHz (clk_div of a ring above 2.7 GHz).
  // With preset_en the launches fall on the first edge out of reset and on
  // every third edge after it, so that a gap decision read on the second edge
  // goes out on the fourth and reaches the code only after it.
  assign launch_slot = preset_en ? 2'd0 : 2'd2;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      slot    <= 2'd0;
      request <= 1'b0;
      held    <= {FINE_RESET, {FRAC_BITS{1'b0}}};
      lfsr    <= 15'h5a5a;
    end else begin
      slot <= (slot == 2'd2) ? 2'd0 : slot + 2'd1;
      if (slot == launch_slot) begin
        held    <= launch;
        request <= ~request;
        lfsr    <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
      end
    end

  // CAPTURE ON CLK_MOD
  // With preset_en the preset stands in for a captured value from the first
  // clk_mod edge out of reset until the first capture.
  sync_bit u_request (.clk(clk_mod), .rst_n(rst_mod_n), .d(request), .q(request_sync));

  always_ff @(posedge clk_mod or negedge rst_mod_n)
    if (!rst_mod_n) begin
      request_last <= 1'b0;
      taken        <= {FINE_RESET, {FRAC_BITS{1'b0}}};
      primed       <= 1'b0;
    end else begin
      request_last <= request_sync;
      primed       <= 1'b1;
      if (request_sync != request_last)
        taken <= held;
      else if (!primed && preset_en)
        taken <= preset;
    end

  assign start_level = (preset_en && !primed) ? preset : taken;

  // MODULATOR
  // A new value is used in the cycle it is captured.
  assign level   = (request_sync != request_last) ? held : start_level;
  assign carried = (preset_en && !primed) ? START_RESIDUE : residue;
  assign sum     = {1'b0, carried} + {1'b0, level[FRAC_BITS-1:0]};
  assign code    = {1'b0, level[ACC_BITS-1:FRAC_BITS]} + {{INT_BITS{1'b0}}, sum[FRAC_BITS]};

  always_ff @(posedge clk_mod or negedge rst_mod_n)
    if (!rst_mod_n) begin
      residue   <= '0;
      fine_code <= FINE_RESET;
    end else begin
      residue   <= sum[FRAC_BITS-1:0];
      fine_code <= code[INT_BITS] ? {INT_BITS{1'b1}} : code[INT_BITS-1:0];
    end

  // Until its first clk_mod edge the modulator shows the preset's whole code.
  assign fine = (preset_en && !primed) ? preset[ACC_BITS-1:FRAC_BITS] : fine_code;

endmodule
