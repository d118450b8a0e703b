`timescale 1ns/1ps

// Band search, band table and band choice for a target word.
// The search counts fb_clk at ratio 8 with vctrl forced to vref_lo or vref_hi: for each band it finds the
// highest code whose bottom count meets the limit by bisection (counts rise with the code), then counts
// that code's top, and the next limit is min(bottom * SPACING, top * OVERLAP). The choice compares
// min(T / bottom, top / T) between bands exactly, with T the target in counts, using the square of the
// word and products of counts from a shift-add multiplier, one bit a cycle.
module band_cal
  import pll_ctrl_pkg::*;
(
  input  logic                     ref_clk,
  input  logic                     ref_rst_n,
  input  logic [11:0]              count,

  // search
  input  logic                     search_start,
  output logic                     searching,
  output logic                     search_done,
  output logic                     search_ok,
  output logic [5:0]               probe_code,
  output logic                     probe_low,
  output logic                     probe_high,

  // table
  output logic [3:0]               band_total,
  output logic [MAX_BANDS*6-1:0]   table_code,
  output logic [MAX_BANDS*12-1:0]  table_low,
  output logic [MAX_BANDS*12-1:0]  table_high,

  // choice
  input  logic                     pick_start,
  input  logic [24:0]              word,
  output logic                     pick_done,
  output logic                     pick_found,
  output logic [2:0]               pick_index
);

  localparam int TIMER_BITS = $clog2((COUNT_CYCLES > FORCE_SETTLE_CYCLES ? COUNT_CYCLES : FORCE_SETTLE_CYCLES) + 1);
  localparam logic [11:0] SPACING_BITS = 12'(SPACING);
  localparam logic [11:0] OVERLAP_BITS = 12'(OVERLAP);

  typedef enum logic [3:0] {
    IDLE,
    SWITCH,
    SETTLE,
    MEASURE,
    JUDGE,
    NEXT_PROBE,
    LIMIT_BOTTOM,
    LIMIT_TOP,
    RETURN,
    SQUARE,
    LOAD_SELF,
    SELF_PRODUCT,
    DECIDE,
    CROSS_PRODUCT,
    CLOSE
  } step_t;

  typedef enum logic [1:0] {
    FIRST_PROBE,
    BISECT_PROBE,
    TOP_PROBE
  } probe_t;

  step_t                 step;
  probe_t                probe;
  logic [TIMER_BITS-1:0] timer;
  logic [11:0]           count_start;
  logic [11:0]           result;
  logic [5:0]            found;
  logic [11:0]           found_low;
  logic [6:0]            upper;
  logic [23:0]           limit;
  logic                  want_high;
  logic                  result_ok;

  // shared shift-add multiplier
  logic [23:0]           product;
  logic [4:0]            bit_index;

  // choice
  logic [24:0]           square;
  logic                  square_sticky;
  logic [2:0]            index;
  logic [2:0]            best;
  logic                  best_low_side;
  logic                  index_low_side;

  // table read
  logic [11:0] index_low, index_high, best_low, best_high;

  assign index_low  = table_low[index*12 +: 12];
  assign index_high = table_high[index*12 +: 12];
  assign best_low   = table_low[best*12 +: 12];
  assign best_high  = table_high[best*12 +: 12];

  // bottom count against the limit
  logic meets_limit;

  assign meets_limit = ({12'd0, result} << RULE_BITS) <= limit;

  logic [6:0] middle;

  assign middle = (7'(found) + upper) >> 1;

  // multiplier operands, loaded as each product starts
  logic [11:0] multiplicand, multiplier;

  logic [23:0] product_next;

  assign product_next = (product << 1) + (multiplier[bit_index[3:0]] ? {12'd0, multiplicand} : 24'd0);

  // Products are compared with the word squared: word^2 > product * 2^30 and product * 2^30 > word^2,
  // square holding floor(word^2 / 2^30) and the sticky bit whatever was shifted out.
  logic square_above, square_below;

  assign square_above = square > {1'b0, product_next} || (square == {1'b0, product_next} && square_sticky);
  assign square_below = {1'b0, product_next} > square;

  // square step: add the word when its bit is set, then shift right into the sticky bit
  logic [25:0] square_sum;

  assign square_sum = {1'b0, square} + ((bit_index < 5'd25 && word[bit_index]) ? {1'b0, word} : 26'd0);

  // the chosen band must hold the word
  logic [25:0] best_bottom_word, best_top_word;

  assign best_bottom_word = 26'(best_low) << TARGET_SHIFT;
  assign best_top_word    = 26'(best_high) << TARGET_SHIFT;

  // a probe: code and window end, with a cycle of neither force when the end changes
  task automatic start_probe(input logic [5:0] code, input logic high, input probe_t kind);
    probe      <= kind;
    probe_code <= code;
    want_high  <= high;
    timer      <= '0;
    if (high != probe_high) begin
      probe_low  <= 1'b0;
      probe_high <= 1'b0;
      step       <= SWITCH;
    end else begin
      step <= SETTLE;
    end
  endtask

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      step           <= IDLE;
      probe          <= FIRST_PROBE;
      timer          <= '0;
      count_start    <= '0;
      result         <= '0;
      found          <= '0;
      found_low      <= '0;
      upper          <= '0;
      limit          <= '0;
      want_high      <= 1'b0;
      result_ok      <= 1'b0;
      product        <= '0;
      multiplicand   <= '0;
      multiplier     <= '0;
      bit_index      <= '0;
      square         <= '0;
      square_sticky  <= 1'b0;
      index          <= '0;
      best           <= '0;
      best_low_side  <= 1'b0;
      index_low_side <= 1'b0;
      searching      <= 1'b0;
      search_done    <= 1'b0;
      search_ok      <= 1'b0;
      probe_code     <= 6'(FIRST_CODE);
      probe_low      <= 1'b1;
      probe_high     <= 1'b0;
      band_total     <= '0;
      table_code     <= '0;
      table_low      <= '0;
      table_high     <= '0;
      pick_done      <= 1'b0;
      pick_found     <= 1'b0;
      pick_index     <= '0;
    end else begin
      search_done <= 1'b0;
      pick_done   <= 1'b0;

      if (search_start) begin
        searching  <= 1'b1;
        search_ok  <= 1'b0;
        band_total <= '0;
        limit      <= 24'(FIRST_LIMIT);
        start_probe(6'(FIRST_CODE), 1'b0, FIRST_PROBE);
      end else if (pick_start) begin
        square        <= '0;
        square_sticky <= 1'b0;
        bit_index     <= '0;
        index         <= '0;
        best          <= '0;
        pick_found    <= 1'b0;
        step          <= SQUARE;
      end else begin
        case (step)
          IDLE: ;

          // search
          SWITCH: begin
            probe_low  <= !want_high;
            probe_high <= want_high;
            step       <= SETTLE;
          end

          SETTLE: begin
            if (timer == TIMER_BITS'(FORCE_SETTLE_CYCLES - 1)) begin
              timer       <= '0;
              count_start <= count;
              step        <= MEASURE;
            end else begin
              timer <= timer + 1'b1;
            end
          end

          // The sample taken on this edge is COUNT_CYCLES cycles after count_start's.
          MEASURE: begin
            if (timer == TIMER_BITS'(COUNT_CYCLES - 1)) begin
              timer  <= '0;
              result <= count - count_start;
              step   <= JUDGE;
            end else begin
              timer <= timer + 1'b1;
            end
          end

          JUDGE: begin
            case (probe)
              FIRST_PROBE: begin
                if (meets_limit) begin
                  found     <= probe_code;
                  found_low <= result;
                  upper     <= 7'(LAST_CODE + 1);
                  step      <= NEXT_PROBE;
                end else begin
                  result_ok <= 1'b0;
                  step      <= RETURN;
                end
              end

              BISECT_PROBE: begin
                if (meets_limit) begin
                  found     <= probe_code;
                  found_low <= result;
                end else begin
                  upper <= 7'(probe_code);
                end
                step <= NEXT_PROBE;
              end

              default: begin
                table_code[band_total*6 +: 6]   <= found;
                table_low[band_total*12 +: 12]  <= found_low;
                table_high[band_total*12 +: 12] <= result;
                band_total <= band_total + 1'b1;
                // A top at or under its bottom leaves no gain to trim, so it fails like the rule.
                if (result <= found_low) begin
                  result_ok <= 1'b0;
                  step      <= RETURN;
                end else if (result >= 12'(TOP_COUNT) && 32'(band_total) + 1 >= LEAST_BANDS) begin
                  result_ok <= 1'b1;
                  step      <= RETURN;
                end else if (found == 6'(LAST_CODE) || 32'(band_total) + 1 >= MAX_BANDS) begin
                  result_ok <= 1'b0;
                  step      <= RETURN;
                end else begin
                  product      <= '0;
                  multiplicand <= found_low;
                  multiplier   <= SPACING_BITS;
                  bit_index    <= 5'd11;
                  step         <= LIMIT_BOTTOM;
                end
              end
            endcase
          end

          NEXT_PROBE: begin
            if (upper - 7'(found) > 7'd1) start_probe(middle[5:0], 1'b0, BISECT_PROBE);
            else start_probe(found, 1'b1, TOP_PROBE);
          end

          // next limit: min(bottom * SPACING, top * OVERLAP)
          LIMIT_BOTTOM: begin
            if (bit_index == 5'd0) begin
              limit        <= product_next;
              product      <= '0;
              multiplicand <= result;
              multiplier   <= OVERLAP_BITS;
              bit_index    <= 5'd11;
              step         <= LIMIT_TOP;
            end else begin
              product   <= product_next;
              bit_index <= bit_index - 1'b1;
            end
          end

          LIMIT_TOP: begin
            if (bit_index == 5'd0) begin
              if (product_next < limit) limit <= product_next;
              start_probe(found + 1'b1, 1'b0, FIRST_PROBE);
            end else begin
              product   <= product_next;
              bit_index <= bit_index - 1'b1;
            end
          end

          // back to vref_lo before reporting
          RETURN: begin
            if (probe_high) begin
              probe_low  <= 1'b0;
              probe_high <= 1'b0;
            end else begin
              probe_low   <= 1'b1;
              searching   <= 1'b0;
              search_done <= 1'b1;
              search_ok   <= result_ok;
              step        <= IDLE;
            end
          end

          // choice
          SQUARE: begin
            square        <= square_sum[25:1];
            square_sticky <= square_sticky | square_sum[0];
            if (bit_index == 5'd29) begin
              step <= step_t'(band_total == '0 ? CLOSE : LOAD_SELF);
            end else begin
              bit_index <= bit_index + 1'b1;
            end
          end

          LOAD_SELF: begin
            product      <= '0;
            multiplicand <= index_low;
            multiplier   <= index_high;
            bit_index    <= 5'd11;
            step         <= SELF_PRODUCT;
          end

          // which end limits this band's room: the bottom when word^2 <= bottom * top * 2^30
          SELF_PRODUCT: begin
            if (bit_index == 5'd0) begin
              index_low_side <= !square_above;
              product        <= '0;
              bit_index      <= 5'd11;
              step           <= DECIDE;
            end else begin
              product   <= product_next;
              bit_index <= bit_index - 1'b1;
            end
          end

          DECIDE: begin
            if (index == '0) begin
              best_low_side <= index_low_side;
              step          <= CLOSE;
            end else if (index_low_side && best_low_side) begin
              if (index_low < best_low) begin
                best          <= index;
                best_low_side <= 1'b1;
              end
              step <= CLOSE;
            end else if (!index_low_side && !best_low_side) begin
              if (index_high > best_high) begin
                best          <= index;
                best_low_side <= 1'b0;
              end
              step <= CLOSE;
            end else begin
              multiplicand <= index_low_side ? index_low : best_low;
              multiplier   <= index_low_side ? best_high : index_high;
              step         <= CROSS_PRODUCT;
            end
          end

          // word / bottom against top / word across the two bands
          CROSS_PRODUCT: begin
            if (bit_index == 5'd0) begin
              if (index_low_side ? square_above : square_below) begin
                best          <= index;
                best_low_side <= index_low_side;
              end
              product <= '0;
              step    <= CLOSE;
            end else begin
              product   <= product_next;
              bit_index <= bit_index - 1'b1;
            end
          end

          CLOSE: begin
            if (band_total != '0 && 4'(index) + 4'd1 < band_total) begin
              index <= index + 1'b1;
              step  <= LOAD_SELF;
            end else begin
              pick_done  <= 1'b1;
              pick_found <= band_total != '0 && {1'b0, word} > best_bottom_word
                            && best_top_word > {1'b0, word};
              pick_index <= best;
              step       <= IDLE;
            end
          end

          default: step <= IDLE;
        endcase
      end
    end
  end

endmodule
