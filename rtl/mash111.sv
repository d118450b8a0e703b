`timescale 1ns/1ps

// Third-order MASH 1-1-1 delta-sigma modulator that picks the divider ratio for each feedback cycle.
// Three 20-bit accumulators are cascaded within one cycle, each adding the residue of the one before,
// and their carries are recombined through first and second differences into y in -3..+4, so the
// ratio nint + y averages nint + frac / 2^20. When dither_en is high a 23-bit LFSR with a fixed seed
// adds one LSB to the first accumulator on random cycles to break up the tones of rational words.
module mash111 #(
  parameter logic [4:0] RESET_RATIO = 5'd8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  nint,
  input  logic [19:0] frac,
  input  logic        dither_en,
  output logic [4:0]  ratio
);

  localparam logic [22:0] LFSR_SEED = 23'h2A5F31;

  // reset synchroniser
  // rst_n may rise at any point of fb_clk, so it is released through two flops of this domain.
  logic [1:0] release_sync;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};
  end

  assign run_n = release_sync[1];

  // dither
  logic [22:0] lfsr;
  logic        dither_bit;

  assign dither_bit = dither_en & lfsr[0];

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) lfsr <= LFSR_SEED;
    else        lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
  end

  // accumulators
  logic [19:0] acc1, acc2, acc3;
  logic [20:0] sum1, sum2, sum3;
  logic        carry1, carry2, carry3;

  assign sum1 = {1'b0, acc1} + {1'b0, frac} + {20'd0, dither_bit};
  assign sum2 = {1'b0, acc2} + {1'b0, sum1[19:0]};
  assign sum3 = {1'b0, acc3} + {1'b0, sum2[19:0]};

  assign carry1 = sum1[20];
  assign carry2 = sum2[20];
  assign carry3 = sum3[20];

  // carry recombination
  // nint + c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3, in five bits like the ratio port
  logic       carry2_delayed;
  logic [1:0] carry3_delayed;
  logic [4:0] ratio_next;

  assign ratio_next = nint + {4'd0, carry1} + {4'd0, carry2} - {4'd0, carry2_delayed}
                    + {4'd0, carry3} - {3'd0, carry3_delayed[0], 1'b0} + {4'd0, carry3_delayed[1]};

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      acc1           <= '0;
      acc2           <= '0;
      acc3           <= '0;
      carry2_delayed <= 1'b0;
      carry3_delayed <= 2'b00;
      ratio          <= RESET_RATIO;
    end else begin
      acc1           <= sum1[19:0];
      acc2           <= sum2[19:0];
      acc3           <= sum3[19:0];
      carry2_delayed <= carry2;
      carry3_delayed <= {carry3_delayed[0], carry3};
      ratio          <= ratio_next;
    end
  end

endmodule
