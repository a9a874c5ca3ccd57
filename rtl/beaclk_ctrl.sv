// Clock controller logic: sequencer and frequency-tracking loop.
module beaclk_ctrl
  import beaclk_pkg::*;
(
  input  logic       clk_ref,
  input  logic       clk_div,
  input  logic       rst_n,
  input  logic       d_main,
  input  logic       d_pol,
  input  logic       preset_start,
  input  logic       out_en_force,
  input  logic [1:0] gear_sel,
  input  logic [3:0] gain,
  input  logic [4:0] preset_band,
  input  logic [6:0] preset_fine,
  input  logic [4:0] preset_frac,
  input  logic [1:0] pw_trim,
  output logic       inj_en,
  output logic       out_en,
  output logic [4:0] band,
  output logic [6:0] fine,
  output logic [1:0] pw
);

  logic                rst_ref_n;
  logic                hold;
  logic                inj_run;
  logic [4:0]          band_run;
  logic [6:0]          fine_run;
  logic                rst_div_n;
  logic                load;
  logic [ACC_BITS-1:0] load_value;
  gear_t               load_gear;
  logic                early;
  logic                valid;
  logic [ACC_BITS-1:0] acc;

  // RESETS
  reset_sync u_rst_ref (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  reset_sync u_rst_div (.clk(clk_div), .rst_n(rst_n), .rst_sync_n(rst_div_n));

  // SEQUENCER
  beaclk_seq u_seq (
    .clk          (clk_ref),
    .rst_n        (rst_ref_n),
    .preset_start (preset_start),
    .preset_band  (preset_band),
    .preset_fine  (preset_fine),
    .preset_frac  (preset_frac),
    .gear_sel     (gear_sel),
    .band         (band_run),
    .inj_en       (inj_run),
    .hold         (hold),
    .load         (load),
    .load_value   (load_value),
    .load_gear    (load_gear)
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

  ftl_integrator u_integrator (
    .clk        (clk_ref),
    .rst_n      (rst_ref_n),
    .load       (load),
    .load_value (load_value),
    .load_gear  (load_gear),
    .valid      (valid),
    .early      (early),
    .gain       (gain),
    .acc        (acc)
  );

  ftl_modulator u_modulator (
    .clk   (clk_ref),
    .rst_n (rst_ref_n),
    .acc   (acc),
    .fine  (fine_run)
  );

  // CODE OUTPUTS
  assign band   = hold ? preset_band : band_run;
  assign fine   = hold ? preset_fine : fine_run;
  assign inj_en = hold | inj_run;

  // PULSE-WIDTH TRIM
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n)
      pw <= 2'd0;
    else
      pw <= pw_trim;

  // OUTPUT GATE ENABLE
  sync_bit u_out_en (.clk(clk_div), .rst_n(rst_div_n), .d(out_en_force), .q(out_en));

endmodule
