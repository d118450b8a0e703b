`timescale 1ns/1ps

// Pump code from the band's two counts: icp_code = round(PUMP_CONSTANT * nint / (high - low)), clamped.
// For the present band we keep a row of codes for every nint a move can pass through (NINT_MIN - 1 to
// NINT_MAX + 1), so the code changes in the same cycle as the word. A single code for another band is
// computed ahead of a hop. Both come from one shift-subtract divider, one quotient bit a cycle.
module gain_trim
  import pll_ctrl_pkg::*;
(
  input  logic        ref_clk,
  input  logic        ref_rst_n,

  input  logic        row_start,
  input  logic [11:0] row_low,
  input  logic [11:0] row_high,
  output logic        row_ready,

  input  logic        single_start,
  input  logic [11:0] single_low,
  input  logic [11:0] single_high,
  input  logic [4:0]  single_nint,
  output logic        single_ready,

  input  logic        word_load,
  input  logic [4:0]  load_nint,
  input  logic        hop_load,
  output logic [5:0]  icp_code
);

  localparam int ROW_FIRST = NINT_MIN - 1;
  localparam int ROW_LAST  = NINT_MAX + 1;
  localparam int ROW_SIZE  = ROW_LAST - ROW_FIRST + 1;
  localparam int TWICE_PUMP = 2 * PUMP_CONSTANT;
  localparam int NUMERATOR_BITS = $clog2(TWICE_PUMP * 31 + 4096);

  typedef enum logic [1:0] {
    IDLE,
    MULTIPLY,
    DIVIDE
  } step_t;

  step_t                     step;
  logic                      filling_row;
  logic [4:0]                nint;
  logic [4:0]                entry;
  logic [11:0]               span;
  logic [NUMERATOR_BITS-1:0] quotient;
  logic [13:0]               remainder;
  logic [4:0]                bit_index;
  logic [ROW_SIZE*6-1:0]     row;
  logic [5:0]                single_code;

  // numerator: 2 * PUMP_CONSTANT * nint by shift-add over nint's bits, then the span for rounding
  logic [NUMERATOR_BITS-1:0] numerator_next;

  assign numerator_next = (quotient << 1) + (nint[bit_index[2:0]] ? NUMERATOR_BITS'(TWICE_PUMP) : '0);

  // restoring division step, by twice the span
  logic [12:0] divisor;
  logic [14:0] remainder_shifted;
  logic        subtract;

  assign divisor           = {span, 1'b0};
  assign remainder_shifted = {remainder, quotient[NUMERATOR_BITS-1]};
  assign subtract          = remainder_shifted >= {2'b00, divisor};

  // clamped code from the finished quotient
  logic [NUMERATOR_BITS-1:0] quotient_last;
  logic [5:0]                code;

  assign quotient_last = {quotient[NUMERATOR_BITS-2:0], subtract};
  assign code = quotient_last > NUMERATOR_BITS'(ICP_MAX) ? 6'(ICP_MAX)
              : quotient_last < NUMERATOR_BITS'(ICP_MIN) ? 6'(ICP_MIN)
              : quotient_last[5:0];

  // row entry for a word's nint
  logic [4:0] load_entry;

  assign load_entry = load_nint < 5'(ROW_FIRST) ? 5'd0
                    : load_nint > 5'(ROW_LAST)  ? 5'(ROW_SIZE - 1)
                    : load_nint - 5'(ROW_FIRST);

  task automatic start_code(input logic [11:0] low, input logic [11:0] high, input logic [4:0] value);
    span      <= high - low;
    nint      <= value;
    quotient  <= '0;
    bit_index <= 5'd4;
    step      <= MULTIPLY;
  endtask

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      step         <= IDLE;
      filling_row  <= 1'b0;
      nint         <= '0;
      entry        <= '0;
      span         <= '0;
      quotient     <= '0;
      remainder    <= '0;
      bit_index    <= '0;
      row          <= '0;
      single_code  <= '0;
      row_ready    <= 1'b0;
      single_ready <= 1'b0;
      icp_code     <= '0;
    end else begin
      if (hop_load)
        icp_code <= single_code;
      else if (word_load)
        icp_code <= row[load_entry*6 +: 6];

      if (row_start) begin
        filling_row  <= 1'b1;
        row_ready    <= 1'b0;
        single_ready <= 1'b0;
        entry        <= '0;
        start_code(row_low, row_high, 5'(ROW_FIRST));
      end else if (single_start) begin
        filling_row  <= 1'b0;
        single_ready <= 1'b0;
        start_code(single_low, single_high, single_nint);
      end else begin
        case (step)
          IDLE: ;

          MULTIPLY: begin
            if (bit_index == 5'd0) begin
              quotient  <= numerator_next + NUMERATOR_BITS'(span);
              remainder <= '0;
              bit_index <= 5'(NUMERATOR_BITS - 1);
              step      <= DIVIDE;
            end else begin
              quotient  <= numerator_next;
              bit_index <= bit_index - 1'b1;
            end
          end

          DIVIDE: begin
            remainder <= subtract ? 14'(remainder_shifted - {2'b00, divisor}) : remainder_shifted[13:0];
            quotient  <= quotient_last;
            if (bit_index == 5'd0) begin
              step <= IDLE;
              if (filling_row) begin
                row[entry*6 +: 6] <= code;
                if (entry == 5'(ROW_SIZE - 1)) begin
                  filling_row <= 1'b0;
                  row_ready   <= 1'b1;
                end else begin
                  entry <= entry + 1'b1;
                  start_code(row_low, row_high, nint + 1'b1);
                end
              end else begin
                single_code  <= code;
                single_ready <= 1'b1;
              end
            end else begin
              bit_index <= bit_index - 1'b1;
            end
          end

          default: step <= IDLE;
        endcase
      end
    end
  end

endmodule
