`timescale 1ns/1ps

// Counts fb_clk edges and hands the count to the ref_clk domain as a Gray code.
// A binary counter runs on fb_clk and a Gray copy of it, one edge behind, is sampled on the falling
// edge of ref_clk through two flops. Only one bit of the copy changes per edge, so every sample is a
// count that really occurred, and differences of samples taken N reference cycles apart count the
// edges of exactly N cycles. In lock the fb_clk edges sit near the rising edge, half a cycle away.
module fb_counter (
  input  logic        ref_clk,
  input  logic        ref_rst_n,
  input  logic        fb_clk,
  input  logic        fb_rst_n,
  output logic [11:0] count
);

  // fb_clk domain
  logic [11:0] binary;
  logic [11:0] gray;

  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 12'd1;
      gray   <= binary ^ (binary >> 1);
    end
  end

  // sampled on ref_clk's falling edge
  logic [11:0] gray_meta;
  logic [11:0] gray_sync;
  logic [11:0] binary_sync;

  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end
  end

  // Gray to binary, registered on the rising edge so the users get a whole cycle
  for (genvar bit_index = 0; bit_index < 12; bit_index++) begin : gray_to_binary
    assign binary_sync[bit_index] = ^gray_sync[11:bit_index];
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) count <= '0;
    else            count <= binary_sync;
  end

endmodule
