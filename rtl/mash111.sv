`timescale 1ns/1ps

// Third-order MASH 1-1-1 delta-sigma modulator that picks the divider ratio for each feedback cycle.
// Three 20-bit accumulators are cascaded within one cycle, each adding the residue of the one before,
// and their carries are recombined through first and second differences into y in -3..+4, so the
// ratio nint + y averages nint + frac / 2^20. When dither_en is high a 23-bit LFSR with a fixed seed
// adds one LSB to the first accumulator on random cycles to break up the tones of rational words.
// With PIPELINED set, the accumulators are cut into parts that run skewed by one edge each, for a
// shorter fb_clk path; the ratio sequence is then exactly the single-cycle one, seven edges later.
module mash111 #(
  parameter logic [4:0] RESET_RATIO = 5'd8,
  parameter bit         PIPELINED   = 1'b0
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

  if (PIPELINED) begin : pipelined
    // Each accumulator is cut into SEGMENTS parts. Part j of stage s runs s + j edges behind the
    // single-cycle modulator, one edge behind the part that hands it a carry and one behind the part
    // of the stage before that hands it a residue, so every path holds one PART-bit adder.
    localparam int SEGMENTS       = 5;
    localparam int PART           = 20 / SEGMENTS;
    localparam int PIPELINE_EDGES = SEGMENTS + 2;

    logic [2:0][SEGMENTS-1:0][PART-1:0] part;
    logic [2:0][SEGMENTS-1:0]           part_carry;
    logic [SEGMENTS-1:0][PART-1:0]      frac_part;

    // fraction parts, part j delayed by j edges
    for (genvar segment = 0; segment < SEGMENTS; segment++) begin : fraction
      if (segment == 0) begin : direct
        assign frac_part[0] = frac[PART-1:0];
      end else begin : delayed
        logic [segment-1:0][PART-1:0] line;

        always_ff @(posedge clk or negedge run_n) begin
          if (!run_n) line <= '0;
          else        line <= (PART * segment)'({line, frac[PART*segment +: PART]});
        end

        assign frac_part[segment] = line[segment-1];
      end
    end

    // accumulator parts
    for (genvar stage = 0; stage < 3; stage++) begin : stages
      for (genvar segment = 0; segment < SEGMENTS; segment++) begin : parts
        logic [PART-1:0] addend;
        logic            carry_in;
        logic [PART:0]   sum;

        if (stage == 0) begin : first
          assign addend = frac_part[segment];
        end else begin : later
          assign addend = part[stage-1][segment];
        end

        if (segment == 0) begin : lowest
          assign carry_in = stage == 0 ? dither_bit : 1'b0;
        end else begin : upper
          assign carry_in = part_carry[stage][segment-1];
        end

        assign sum = {1'b0, part[stage][segment]} + {1'b0, addend} + {{PART{1'b0}}, carry_in};

        always_ff @(posedge clk or negedge run_n) begin
          if (!run_n) begin
            part[stage][segment]       <= '0;
            part_carry[stage][segment] <= 1'b0;
          end else begin
            part[stage][segment]       <= sum[PART-1:0];
            part_carry[stage][segment] <= sum[PART];
          end
        end
      end
    end

    // The stages' carries come out at lags SEGMENTS, SEGMENTS + 1 and SEGMENTS + 2 and are lined up
    // at the last, with the integer part delayed to match.
    logic                           carry1, carry2, carry3;
    logic [1:0]                     carry1_line, carry2_line, carry3_line;
    logic [SEGMENTS+1:0][4:0]       nint_line;
    logic [4:0]                     ratio_next;

    assign carry1 = part_carry[0][SEGMENTS-1];
    assign carry2 = part_carry[1][SEGMENTS-1];
    assign carry3 = part_carry[2][SEGMENTS-1];

    assign ratio_next = nint_line[SEGMENTS+1] + {4'd0, carry1_line[1]}
                      + {4'd0, carry2_line[0]} - {4'd0, carry2_line[1]}
                      + {4'd0, carry3} - {3'd0, carry3_line[0], 1'b0} + {4'd0, carry3_line[1]};

    always_ff @(posedge clk or negedge run_n) begin
      if (!run_n) begin
        carry1_line <= '0;
        carry2_line <= '0;
        carry3_line <= '0;
        nint_line   <= {(SEGMENTS + 2){RESET_RATIO}};
        ratio       <= RESET_RATIO;
      end else begin
        carry1_line <= {carry1_line[0], carry1};
        carry2_line <= {carry2_line[0], carry2};
        carry3_line <= {carry3_line[0], carry3};
        nint_line   <= {nint_line[SEGMENTS:0], nint};
        ratio       <= ratio_next;
      end
    end
  end else begin : single_cycle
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
  end

endmodule
