// Single-vector wrapper of the clock controller for d_cosim.
module beaclk_cosim (
  input  wire [31:0] in,
  output wire [15:0] out
);

  beaclk_ctrl u_ctrl (
    .clk_ref      (in[31]),
    .clk_div      (in[30]),
    .rst_n        (in[29]),
    .d_main       (in[28]),
    .d_pol        (in[27]),
    .preset_start (in[26]),
    .out_en_force (in[25]),
    .gear_sel     (in[24:23]),
    .gain         (in[22:19]),
    .preset_band  (in[18:14]),
    .preset_fine  (in[13:7]),
    .preset_frac  (in[6:2]),
    .pw_trim      (in[1:0]),
    .inj_en       (out[15]),
    .out_en       (out[14]),
    .band         (out[13:9]),
    .fine         (out[8:2]),
    .pw           (out[1:0])
  );

endmodule
