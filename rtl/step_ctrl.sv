`timescale 1ns/1ps

// Frequency moves and the word's crossing to fb_clk.
// A target that the present band holds is walked there by the slew rule, one word every SLEW_CYCLES
// reference cycles. Any other target takes a hop: we walk in the old band to the word that runs at the
// same control voltage in the new one (target * (low + high of the old band) / (low + high of the new)),
// then change band, word and pump code in one cycle. The word reaches the modulator through a toggle
// handshake, and a newer word waits until the previous one has been acknowledged.
module step_ctrl
  import pll_ctrl_pkg::*;
(
  input  logic                    ref_clk,
  input  logic                    ref_rst_n,
  input  logic                    fb_clk,
  input  logic                    fb_rst_n,

  input  logic                    run,
  input  logic                    launch,
  input  logic [24:0]             target,
  input  logic                    target_write,
  input  logic                    dither_en,

  input  logic [2:0]              band_index,
  input  logic [MAX_BANDS*12-1:0] table_low,
  input  logic [MAX_BANDS*12-1:0] table_high,

  output logic                    pick_start,
  input  logic                    pick_done,
  input  logic                    pick_found,
  input  logic [2:0]              pick_index,

  input  logic                    row_ready,
  output logic                    row_start,
  output logic                    single_start,
  output logic [4:0]              single_nint,
  output logic [2:0]              hop_index,
  input  logic                    single_ready,

  output logic                    word_load,
  output logic [4:0]              load_nint,
  output logic                    hop,
  output logic                    move_fail,
  output logic                    moving,
  output logic                    word_settled,

  output logic [4:0]              nint_fb,
  output logic [19:0]             frac_fb,
  output logic                    dither_fb
);

  localparam int TIMER_BITS = $clog2(SLEW_CYCLES + 1);
  localparam logic [24:0] RESET_WORD = 25'(COUNT_RATIO) << FRAC_BITS;

  typedef enum logic [2:0] {
    IDLE,
    CHECK,
    CHOOSE,
    MULTIPLY,
    DIVIDE,
    WALK,
    RETRIM
  } step_t;

  step_t                 step;
  logic [24:0]           present;
  logic [24:0]           destination;
  logic                  hopping;
  logic [TIMER_BITS-1:0] since_word;

  // hop word arithmetic: product, then quotient in the same register
  logic [37:0]           hop_value;
  logic [13:0]           remainder;
  logic [5:0]            bit_index;

  // present and new bands; their sums are registered for the hop arithmetic
  logic [11:0] present_low, present_high, new_low, new_high;
  logic [12:0] present_sum, new_sum;

  assign present_low  = table_low[band_index*12 +: 12];
  assign present_high = table_high[band_index*12 +: 12];
  assign new_low      = table_low[pick_index*12 +: 12];
  assign new_high     = table_high[pick_index*12 +: 12];

  // the present band holds the target when bottom < target < top, in counts
  logic [25:0] present_bottom_word, present_top_word;
  logic        holds;

  assign present_bottom_word = 26'(present_low) << TARGET_SHIFT;
  assign present_top_word    = 26'(present_high) << TARGET_SHIFT;
  assign holds = {1'b0, target} > present_bottom_word && present_top_word > {1'b0, target};

  // next word of the walk
  logic [24:0] slew_step, next_word;
  logic [25:0] distance;

  assign slew_step = (present >> SLEW_SHIFT) == '0 ? 25'd1 : present >> SLEW_SHIFT;
  assign distance  = destination >= present ? {1'b0, destination - present} : {1'b0, present - destination};
  assign next_word = distance <= {1'b0, slew_step} ? destination
                   : destination > present ? present + slew_step
                   : present - slew_step;

  logic slew_due;

  assign slew_due = since_word >= TIMER_BITS'(SLEW_CYCLES - 1);

  // hop arithmetic steps
  logic [14:0] remainder_shifted;
  logic        subtract;

  assign remainder_shifted = {remainder, hop_value[37]};
  assign subtract          = remainder_shifted >= {2'b00, new_sum};

  assign single_nint = target[24:20];
  assign moving      = step != IDLE;

  // word changes, taken by the pump code and the band in the same cycle
  logic active, walk_now;

  assign active    = run && !launch && !target_write;
  assign walk_now  = active && step == WALK && present != destination && slew_due;
  assign hop       = active && step == WALK && present == destination && hopping && slew_due
                     && single_ready && !single_start;
  assign word_load = launch || walk_now;
  assign load_nint = launch ? target[24:20] : next_word[24:20];

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      step         <= IDLE;
      present      <= RESET_WORD;
      destination  <= RESET_WORD;
      hopping      <= 1'b0;
      since_word   <= '0;
      hop_value    <= '0;
      remainder    <= '0;
      bit_index    <= '0;
      hop_index    <= '0;
      present_sum  <= '0;
      new_sum      <= '0;
      pick_start   <= 1'b0;
      row_start    <= 1'b0;
      single_start <= 1'b0;
      move_fail    <= 1'b0;
    end else begin
      pick_start   <= 1'b0;
      row_start    <= 1'b0;
      single_start <= 1'b0;
      move_fail    <= 1'b0;

      if (launch || walk_now || hop)
        since_word <= '0;
      else if (!slew_due)
        since_word <= since_word + 1'b1;

      if (launch) begin
        present     <= target;
        destination <= target;
        step        <= IDLE;
      end else if (!run) begin
        step    <= IDLE;
        hopping <= 1'b0;
      end else if (target_write) begin
        hopping <= 1'b0;
        step    <= CHECK;
      end else begin
        case (step)
          IDLE: ;

          CHECK: begin
            if (row_ready) begin
              if (holds) begin
                destination <= target;
                step        <= WALK;
              end else begin
                pick_start <= 1'b1;
                step       <= CHOOSE;
              end
            end
          end

          // pick_done is ignored while our own request is still on its way
          CHOOSE: begin
            if (pick_done && !pick_start) begin
              if (!pick_found) begin
                move_fail <= 1'b1;
                step      <= IDLE;
              end else if (pick_index == band_index) begin
                destination <= target;
                step        <= WALK;
              end else begin
                hop_index   <= pick_index;
                present_sum <= {1'b0, present_low} + {1'b0, present_high};
                new_sum     <= {1'b0, new_low} + {1'b0, new_high};
                hop_value   <= '0;
                bit_index <= 6'd12;
                step      <= MULTIPLY;
              end
            end
          end

          // target * (low + high) of the present band
          MULTIPLY: begin
            hop_value <= (hop_value << 1) + (present_sum[bit_index[3:0]] ? {13'd0, target} : 38'd0);
            if (bit_index == 6'd0) begin
              remainder <= '0;
              bit_index <= 6'd37;
              step      <= DIVIDE;
            end else begin
              bit_index <= bit_index - 1'b1;
            end
          end

          // over (low + high) of the new band
          DIVIDE: begin
            remainder <= subtract ? 14'(remainder_shifted - {2'b00, new_sum}) : remainder_shifted[13:0];
            hop_value <= {hop_value[36:0], subtract};
            if (bit_index == 6'd0) begin
              destination  <= {hop_value[23:0], subtract};
              hopping      <= 1'b1;
              single_start <= 1'b1;
              step         <= WALK;
            end else begin
              bit_index <= bit_index - 1'b1;
            end
          end

          WALK: begin
            if (walk_now) begin
              present <= next_word;
            end else if (hop) begin
              present     <= target;
              destination <= target;
              hopping     <= 1'b0;
              row_start   <= 1'b1;
              step        <= RETRIM;
            end else if (present == destination && !hopping) begin
              step <= IDLE;
            end
          end

          RETRIM: begin
            if (row_ready && !row_start) step <= IDLE;
          end

          default: step <= IDLE;
        endcase
      end
    end
  end

  // crossing: ref_clk side
  logic [25:0] offered;
  logic        request;
  logic [1:0]  acknowledge_sync;
  logic        acknowledge_fb;

  assign word_settled = acknowledge_sync[1] == request && offered == {dither_en, present};

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      offered          <= {1'b0, RESET_WORD};
      request          <= 1'b0;
      acknowledge_sync <= '0;
    end else begin
      acknowledge_sync <= {acknowledge_sync[0], acknowledge_fb};
      if (acknowledge_sync[1] == request && offered != {dither_en, present}) begin
        offered <= {dither_en, present};
        request <= !request;
      end
    end
  end

  // crossing: fb_clk side
  logic [1:0] request_sync;

  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      request_sync   <= '0;
      acknowledge_fb <= 1'b0;
      nint_fb        <= 5'(COUNT_RATIO);
      frac_fb        <= '0;
      dither_fb      <= 1'b0;
    end else begin
      request_sync <= {request_sync[0], request};
      if (request_sync[1] != acknowledge_fb) begin
        {dither_fb, nint_fb, frac_fb} <= offered;
        acknowledge_fb <= request_sync[1];
      end
    end
  end

endmodule
