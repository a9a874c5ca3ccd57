// Detector decision capture and lock-polarity correction for the FTL.
module ftl_sampler (
  input  logic clk,
  input  logic rst_n,
  input  logic d_main,           // buffered ph0 > ph5 at the strobe
  input  logic d_pol,            // buffered ph7 > ph2 at the strobe
  input  logic inj_en,
  input  logic armed_start,      // injection ran before the first edge out of reset
  output logic early,
  output logic polarity,         // d_pol as sampled, which flips at every slip
  output logic valid
);

  logic main_q;
  logic pol_q;
  logic armed;

  // Both latch outputs change only just after the strobe, which follows the
  // reference edge by a fixed delay shorter than half a period. The falling
  // edge of clk_ref samples them with half a period of margin either side, so
  // one flop is enough and no synchroniser cycle is spent.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      main_q <= 1'b0;
      pol_q  <= 1'b1;
    end else begin
      main_q <= d_main;
      pol_q  <= d_pol;
    end

  // At the ph0-rising crossing ph7 = sin(108 deg) and ph2 = -sin(108 deg), so
  // d_pol = 1, and a ring that runs ahead shows ph0 > ph5 at the strobe. At
  // the ph0-falling crossing both bits invert. early = d_main XNOR d_pol
  // therefore means the ring's own crossing came first in either lock.
  assign early = ~(main_q ^ pol_q);

  // A decision counts once injection was on at its own edge and the one before.
  // A start in lock injects through reset, so its first edge counts as armed.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      armed <= 1'b0;
      valid <= 1'b0;
    end else begin
      armed <= inj_en;
      valid <= (armed | armed_start) & inj_en;
    end

  assign polarity = pol_q;

endmodule
