// Register block of the clock controller on clk_ref.
module beaclk_regs
  import beaclk_pkg::*;
#(
  parameter logic [4:0] NDIV_START = NDIV_RESET
)
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  input  logic       lock,
  input  logic       lor,
  input  logic       cal_fail,
  input  logic       trim_fail,          // cal_fail set by the strobe trim
  input  state_t     state,
  input  logic [4:0] band,
  input  logic [6:0] fine,
  input  logic [5:0] trim,
  output logic       enable,
  output logic       restart,            // one cycle, also on an accepted NDIV write
  output logic       ftl_freeze,         // holds the FTL and the trim, for test
  output logic       skip_long,          // M = 16 in lock
  output logic [4:0] ndiv,
  output logic [3:0] gain,
  output logic [1:0] pw_trim,
  output logic       band_ovr_en,
  output logic [4:0] band_ovr,
  output logic       fine_ovr_en,
  output logic [6:0] fine_ovr,
  output logic       trim_ovr_en,
  output logic [5:0] trim_ovr
);

  logic       cfg_err;
  logic       ndiv_ok;
  logic       gain_ok;
  logic       skip_ok;
  logic [1:0] skip;

  assign ndiv_ok   = reg_wdata[7:5] == 3'd0 && reg_wdata[4:0] >= 5'd14 && reg_wdata[4:0] <= 5'd18;
  assign gain_ok   = reg_wdata[7:4] == 4'd0 && reg_wdata[3:0] >= GAIN_LOW && reg_wdata[3:0] <= GAIN_HIGH;
  assign skip_ok   = reg_wdata[7:2] == 6'd0 && (reg_wdata[1:0] == 2'd1 || reg_wdata[1:0] == 2'd2);
  assign skip_long = skip == 2'd2;

  // WRITES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable      <= 1'b1;
      restart     <= 1'b0;
      ftl_freeze  <= 1'b0;
      skip        <= SKIP_RESET;
      ndiv        <= NDIV_START;
      cfg_err     <= 1'b0;
      gain        <= GAIN_RESET;
      pw_trim     <= 2'd0;
      band_ovr_en <= 1'b0;
      band_ovr    <= BAND_RESET;
      fine_ovr_en <= 1'b0;
      fine_ovr    <= FINE_RESET;
      trim_ovr_en <= 1'b0;
      trim_ovr    <= TRIM_RESET;
    end else begin
      restart <= 1'b0;
      if (reg_we)
        case (reg_addr)
          REG_CTRL: begin
            enable     <= reg_wdata[0];
            restart    <= reg_wdata[1];
            ftl_freeze <= reg_wdata[2];
          end
          REG_NDIV:
            if (ndiv_ok) begin
              ndiv    <= reg_wdata[4:0];
              cfg_err <= 1'b0;
              restart <= 1'b1;
            end else
              cfg_err <= 1'b1;
          REG_GAIN:
            if (gain_ok) begin
              gain    <= reg_wdata[3:0];
              cfg_err <= 1'b0;
            end else
              cfg_err <= 1'b1;
          REG_PW_TRIM:  pw_trim <= reg_wdata[1:0];
          REG_BAND_OVR: {band_ovr_en, band_ovr} <= {reg_wdata[7], reg_wdata[4:0]};
          REG_FINE_OVR: {fine_ovr_en, fine_ovr} <= {reg_wdata[7], reg_wdata[6:0]};
          REG_TRIM_OVR: {trim_ovr_en, trim_ovr} <= {reg_wdata[7], reg_wdata[5:0]};
          REG_SKIP:
            if (skip_ok) begin
              skip    <= reg_wdata[1:0];
              cfg_err <= 1'b0;
            end else
              cfg_err <= 1'b1;
          default: ;
        endcase
    end

  // READS
  always_comb
    case (reg_addr)
      REG_CTRL:     reg_rdata = {5'd0, ftl_freeze, 1'b0, enable};
      REG_NDIV:     reg_rdata = {3'd0, ndiv};
      REG_GAIN:     reg_rdata = {4'd0, gain};
      REG_PW_TRIM:  reg_rdata = {6'd0, pw_trim};
      REG_BAND_OVR: reg_rdata = {band_ovr_en, 2'd0, band_ovr};
      REG_FINE_OVR: reg_rdata = {fine_ovr_en, fine_ovr};
      REG_STATUS:   reg_rdata = {trim_fail, state, cfg_err, cal_fail, lor, lock};
      REG_BAND:     reg_rdata = {3'd0, band};
      REG_FINE:     reg_rdata = {1'b0, fine};
      REG_TRIM_OVR: reg_rdata = {trim_ovr_en, 1'b0, trim_ovr};
      REG_TRIM:     reg_rdata = {2'd0, trim};
      REG_SKIP:     reg_rdata = {6'd0, skip};
      default:      reg_rdata = 8'd0;
    endcase

endmodule
