`timescale 1ns/1ps

// Start-up and calibration sequence, and the outputs that hold the analog core.
// After enable we wait BIAS_WAIT_CYCLES with the pump off and vctrl forced to vref_lo, let band_cal
// search the bands, pick the band for the target, fill the pump code row, hand the word to the
// modulator and then close the loop: vforce off, cp_en and the modulator on, lock detection running.
// When the rule finds no band or no band holds the word, the pump stays off with vctrl at vref_lo in
// the lowest band found until a new word or cal_start.
module sequencer
  import pll_ctrl_pkg::*;
(
  input  logic                   ref_clk,
  input  logic                   ref_rst_n,

  input  logic                   enable,
  input  logic                   cal_start,
  input  logic                   target_write,

  output logic                   search_start,
  input  logic                   searching,
  input  logic                   search_done,
  input  logic                   search_ok,
  input  logic [5:0]             probe_code,
  input  logic                   probe_low,
  input  logic                   probe_high,
  input  logic [3:0]             band_total,
  input  logic [MAX_BANDS*6-1:0] table_code,

  output logic                   pick_start,
  input  logic                   pick_done,
  input  logic                   pick_found,
  input  logic [2:0]             pick_index,

  output logic                   row_start,
  input  logic                   row_ready,

  output logic                   launch,
  input  logic                   word_settled,
  input  logic                   hop,
  input  logic [2:0]             hop_index,
  input  logic                   move_fail,
  input  logic                   moving,

  output logic [3:0]             state,
  output logic                   run,
  output logic                   busy,
  output logic                   cal_fail,
  output logic [2:0]             band_index,
  output logic [5:0]             band_code,
  output logic                   cp_en,
  output logic                   force_lo,
  output logic                   force_hi,
  output logic                   modulator_run,
  output logic                   lock_enable
);

  localparam int WAIT_BITS = $clog2(BIAS_WAIT_CYCLES + 1);

  localparam logic [3:0] OFF    = 4'd0;
  localparam logic [3:0] BIAS   = 4'd1;
  localparam logic [3:0] SEARCH = 4'd2;
  localparam logic [3:0] PICK   = 4'd3;
  localparam logic [3:0] TRIM   = 4'd4;
  localparam logic [3:0] LAUNCH = 4'd5;
  localparam logic [3:0] RUN    = 4'd6;
  localparam logic [3:0] FAIL   = 4'd7;

  logic [WAIT_BITS-1:0] wait_count;
  logic                 calibrated;
  logic [5:0]           held_code;

  // next state
  logic [3:0] state_next;

  always_comb begin
    state_next = state;
    case (state)
      OFF:    if (enable) state_next = BIAS;
      BIAS:   if (wait_count == WAIT_BITS'(BIAS_WAIT_CYCLES - 1)) state_next = SEARCH;
      SEARCH: if (search_done && !search_start) state_next = search_ok ? PICK : FAIL;
      PICK:   if (pick_done && !pick_start) state_next = pick_found ? TRIM : FAIL;
      TRIM:   if (row_ready && !row_start) state_next = LAUNCH;
      LAUNCH: if (word_settled && !launch) state_next = RUN;
      RUN:    if (move_fail) state_next = FAIL;
      FAIL:   if (target_write) state_next = calibrated ? PICK : SEARCH;
      default: state_next = OFF;
    endcase

    if (state != OFF && state != BIAS) begin
      if (cal_start)
        state_next = SEARCH;
      else if (target_write && (state == PICK || state == TRIM || state == LAUNCH))
        state_next = PICK;
    end

    if (!enable)
      state_next = OFF;
  end

  // band code held outside the search
  logic [2:0] index_next;
  logic [5:0] code_next, lowest_code;

  assign lowest_code = band_total == '0 ? 6'(FIRST_CODE) : table_code[5:0];

  always_comb begin
    index_next = band_index;
    if (state == PICK && pick_done && pick_found && !pick_start)
      index_next = pick_index;
    else if (hop)
      index_next = hop_index;

    if (state_next == OFF || state_next == BIAS)
      code_next = 6'(FIRST_CODE);
    else if (state_next == FAIL)
      code_next = lowest_code;
    else
      code_next = table_code[index_next*6 +: 6];
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      state         <= OFF;
      wait_count    <= '0;
      calibrated    <= 1'b0;
      band_index    <= '0;
      held_code     <= 6'(FIRST_CODE);
      search_start  <= 1'b0;
      pick_start    <= 1'b0;
      row_start     <= 1'b0;
      launch        <= 1'b0;
      cp_en         <= 1'b0;
      modulator_run <= 1'b0;
      lock_enable   <= 1'b0;
    end else begin
      state        <= state_next;
      band_index   <= index_next;
      held_code    <= code_next;
      search_start <= state_next == SEARCH && (state != SEARCH || cal_start);
      pick_start   <= state_next == PICK && (state != PICK || target_write);
      row_start    <= state_next == TRIM && state != TRIM;
      launch       <= state_next == LAUNCH && state != LAUNCH;

      wait_count <= state == BIAS ? wait_count + 1'b1 : '0;

      if (state == SEARCH && search_done && !search_start)
        calibrated <= search_ok;
      else if (state_next == OFF)
        calibrated <= 1'b0;

      cp_en         <= state_next == RUN;
      modulator_run <= state_next == RUN;
      lock_enable   <= state_next == RUN && !hop;
    end
  end

  // outputs
  assign run      = state == RUN;
  assign cal_fail = state == FAIL;
  assign busy     = state == BIAS || state == SEARCH || state == PICK || state == TRIM || state == LAUNCH
                    || (state == RUN && moving);

  // band_cal drives the band and the forces while it searches
  assign band_code = searching ? probe_code : held_code;
  assign force_lo  = searching ? probe_low : !cp_en;
  assign force_hi  = searching ? probe_high : 1'b0;

endmodule
