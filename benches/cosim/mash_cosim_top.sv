`timescale 1ns/1ps

// Bench-only top: mash111 with its word fixed at compile time, for d_cosim
module mash_cosim_top #(
  parameter int NINT   = 15,
  parameter int FRAC   = 393216,
  parameter int DITHER = 0
) (
  input  logic fb_clk,
  input  logic rst_n,
  // single-bit outputs, since the Icarus shim hands a vector over MSB first
  output logic r0,
  output logic r1,
  output logic r2,
  output logic r3,
  output logic r4
);

  logic [4:0] ratio;
  logic       armed = 1'b0;
  logic       modulator_rst_n;

  // power-on reset
  // d_cosim sets rst_n to 0 before the always blocks wait on it, so that negedge is lost and the
  // modulator would stay unknown until the first clock. The reset is therefore re-applied 10 ps in.
  initial #0.01 armed = 1'b1;

  assign modulator_rst_n = rst_n | ~armed;

  // The ratio is held at the integer part, not at the product's 8, while the synchroniser
  // releases, so a loop started near lock sees only a small phase kick from reset.
  mash111 #(
    .RESET_RATIO(5'(NINT))
  ) modulator (
    .clk      (fb_clk),
    .rst_n    (modulator_rst_n),
    .nint     (5'(NINT)),
    .frac     (20'(FRAC)),
    .dither_en(DITHER != 0),
    .ratio    (ratio)
  );

  assign {r4, r3, r2, r1, r0} = ratio;

endmodule
