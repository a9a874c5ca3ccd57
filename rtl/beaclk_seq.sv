// Start-up sequencer that holds the codes in reset or starts tracking from presets.
module beaclk_seq
  import beaclk_pkg::*;
(
  input  logic                clk,
  input  logic                rst_n,
  input  logic                preset_start,
  input  logic [4:0]          preset_band,
  input  logic [6:0]          preset_fine,
  input  logic [4:0]          preset_frac,      // top fractional bits
  input  logic [1:0]          gear_sel,
  output logic [4:0]          band,
  output logic                inj_en,
  output logic                hold,             // presets drive the codes directly
  output logic                load,
  output logic [ACC_BITS-1:0] load_value,
  output gear_t               load_gear
);

  state_t     state;
  logic [1:0] settle;

  assign load       = (state == ST_RESET) && preset_start;
  assign load_value = {preset_fine, preset_frac, {(FRAC_BITS - 5){1'b0}}};
  assign load_gear  = gear_t'(gear_sel);

  // STATE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      state <= ST_RESET;
    else if (load)
      state <= ST_TRACK;

  // BAND
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      band <= BAND_RESET;
    else if (load)
      band <= preset_band;

  // Injection follows the state by one cycle so that the modulator already
  // drives the preset fine code when the first pulse arrives.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      inj_en <= 1'b0;
    else
      inj_en <= (state == ST_TRACK);

  // PRESET HOLD
  // With preset_start strapped, the presets reach the ring from reset on, with injection, until
  // the modulator drives the loaded code. A transistor run can then start in lock without the
  // reference cycles that the reset synchroniser and the load take.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      settle <= 2'd3;
    else if (state == ST_TRACK && settle != 2'd0)
      settle <= settle - 2'd1;

  assign hold = preset_start && (settle != 2'd0);

endmodule
