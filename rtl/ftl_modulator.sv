// First-order delta-sigma modulator from the integrator to the fine code.
module ftl_modulator
  import beaclk_pkg::*;
(
  input  logic                clk,
  input  logic                rst_n,
  input  logic [ACC_BITS-1:0] acc,
  output logic [INT_BITS-1:0] fine
);

  logic [FRAC_BITS-1:0] residue;
  logic [FRAC_BITS:0]   sum;
  logic [INT_BITS:0]    code;

  assign sum  = {1'b0, residue} + {1'b0, acc[FRAC_BITS-1:0]};
  assign code = {1'b0, acc[ACC_BITS-1:FRAC_BITS]} + {{INT_BITS{1'b0}}, sum[FRAC_BITS]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      residue <= '0;
      fine    <= FINE_RESET;
    end else begin
      residue <= sum[FRAC_BITS-1:0];
      fine    <= code[INT_BITS] ? {INT_BITS{1'b1}} : code[INT_BITS-1:0];
    end

endmodule
