`timescale 1ns/1ps

// Register block on ref_clk: control, frequency word, status, overrides and band table readback.
// A FREQ write is checked as it arrives; a good word becomes the target and is announced one cycle
// later, when the target register already holds it, while a refused word only sets bad_word. Reads
// are combinational from reg_addr.
module regs
  import pll_ctrl_pkg::*;
(
  input  logic        ref_clk,
  input  logic        ref_rst_n,
  input  logic        reg_we,
  input  logic [2:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,

  output logic        enable,
  output logic        cal_start,
  output logic        dither_en,
  output logic [24:0] target,
  output logic        target_write,
  output logic        band_override,
  output logic [5:0]  band_override_code,
  output logic        icp_override,
  output logic [5:0]  icp_override_code,

  input  logic        lock,
  input  logic        busy,
  input  logic        cal_fail,
  input  logic [2:0]  band_index,
  input  logic [5:0]  icp_code,
  input  logic [3:0]  state,

  output logic [2:0]  read_index,
  input  logic        read_valid,
  input  logic [5:0]  read_code,
  input  logic [11:0] read_low,
  input  logic [11:0] read_high
);

  localparam logic [2:0] CTRL     = 3'd0;
  localparam logic [2:0] FREQ     = 3'd1;
  localparam logic [2:0] STATUS   = 3'd2;
  localparam logic [2:0] OVERRIDE = 3'd3;
  localparam logic [2:0] BAND     = 3'd4;

  // word check
  logic [4:0]  write_nint;
  logic [19:0] write_frac;
  logic        word_good;

  assign write_nint = reg_wdata[24:20];
  assign write_frac = reg_wdata[19:0];
  assign word_good  = write_nint >= 5'(NINT_MIN) && write_nint <= 5'(NINT_MAX)
                      && !(write_nint == 5'(NINT_MAX) && write_frac != '0);

  logic bad_word;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      enable             <= 1'b0;
      cal_start          <= 1'b0;
      dither_en          <= 1'b0;
      target             <= 25'(NINT_MIN) << FRAC_BITS;
      target_write       <= 1'b0;
      bad_word           <= 1'b0;
      band_override      <= 1'b0;
      band_override_code <= '0;
      icp_override       <= 1'b0;
      icp_override_code  <= '0;
      read_index         <= '0;
    end else begin
      cal_start    <= reg_we && reg_addr == CTRL && reg_wdata[1];
      target_write <= reg_we && reg_addr == FREQ && word_good;

      if (reg_we) begin
        case (reg_addr)
          CTRL: begin
            enable    <= reg_wdata[0];
            dither_en <= reg_wdata[2];
          end
          FREQ: begin
            if (word_good) begin
              target   <= reg_wdata[24:0];
              bad_word <= 1'b0;
            end else begin
              bad_word <= 1'b1;
            end
          end
          OVERRIDE: begin
            band_override_code <= reg_wdata[5:0];
            band_override      <= reg_wdata[6];
            icp_override_code  <= reg_wdata[12:7];
            icp_override       <= reg_wdata[13];
          end
          BAND: read_index <= reg_wdata[2:0];
          default: ;
        endcase
      end
    end
  end

  // read
  always_comb begin
    reg_rdata = '0;
    case (reg_addr)
      CTRL:     reg_rdata = {29'd0, dither_en, 1'b0, enable};
      FREQ:     reg_rdata = {7'd0, target};
      STATUS:   reg_rdata = {15'd0, state, icp_code, band_index, bad_word, cal_fail, busy, lock};
      OVERRIDE: reg_rdata = {18'd0, icp_override, icp_override_code, band_override, band_override_code};
      BAND:     reg_rdata = {read_valid, 1'b0, read_high, read_low, read_code};
      default:  reg_rdata = '0;
    endcase
  end

endmodule
