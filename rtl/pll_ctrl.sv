`timescale 1ns/1ps

// Control logic of the synthesiser: registers, start-up and band calibration, gain trim, moves,
// lock detection and the modulator.
// Everything runs on ref_clk except the modulator, the word's receiving end and the fb_clk counter.
// rst_n is asserted asynchronously and released through two flops in each clock domain.
module pll_ctrl
  import pll_ctrl_pkg::*;
(
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        reg_we,
  input  logic [2:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,
  input  logic        fb_clk,
  output logic        lock,
  output logic [5:0]  band_code,
  output logic [5:0]  icp_code,
  output logic        cp_en,
  output logic        force_lo,
  output logic        force_hi,
  output logic [4:0]  ratio
);

  // reset release
  logic [1:0] ref_release, fb_release;
  logic       ref_rst_n, fb_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) ref_release <= 2'b00;
    else        ref_release <= {ref_release[0], 1'b1};
  end

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) fb_release <= 2'b00;
    else        fb_release <= {fb_release[0], 1'b1};
  end

  assign ref_rst_n = ref_release[1];
  assign fb_rst_n  = fb_release[1];

  // registers
  logic        enable, cal_start, dither_en, target_write;
  logic [24:0] target;
  logic        band_override, icp_override;
  logic [5:0]  band_override_code, icp_override_code;
  logic        busy, cal_fail;
  logic [2:0]  band_index;
  logic [3:0]  state;
  logic [2:0]  read_index;
  logic        read_valid;

  // band table
  logic                    searching, search_start, search_done, search_ok;
  logic [5:0]              probe_code;
  logic                    probe_low, probe_high;
  logic [3:0]              band_total;
  logic [MAX_BANDS*6-1:0]  table_code;
  logic [MAX_BANDS*12-1:0] table_low, table_high;

  // choice, shared by the sequencer and moves
  logic       pick_done, pick_found;
  logic [2:0] pick_index;
  logic       sequencer_pick, move_pick;

  // gain trim
  logic       sequencer_row, move_row, row_ready;
  logic       single_start, single_ready;
  logic [4:0] single_nint;
  logic [2:0] hop_index;

  // moves
  logic        run, launch, word_load, hop, move_fail, moving, word_settled;
  logic [4:0]  load_nint;
  logic [4:0]  nint_fb;
  logic [19:0] frac_fb;
  logic        dither_fb;

  // core control
  logic       modulator_run, lock_enable;
  logic [5:0] band_code_held, icp_code_trimmed;
  logic [11:0] fb_count;

  regs registers (
    .ref_clk, .ref_rst_n, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .enable, .cal_start, .dither_en, .target, .target_write,
    .band_override, .band_override_code, .icp_override, .icp_override_code,
    .lock, .busy, .cal_fail, .band_index, .icp_code(icp_code_trimmed), .state,
    .read_index, .read_valid,
    .read_code(table_code[read_index*6 +: 6]),
    .read_low(table_low[read_index*12 +: 12]),
    .read_high(table_high[read_index*12 +: 12])
  );

  assign read_valid = {1'b0, read_index} < band_total;

  sequencer sequence_control (
    .ref_clk, .ref_rst_n, .enable, .cal_start, .target_write,
    .search_start, .searching, .search_done, .search_ok, .probe_code, .probe_low, .probe_high,
    .band_total, .table_code,
    .pick_start(sequencer_pick), .pick_done, .pick_found, .pick_index,
    .row_start(sequencer_row), .row_ready,
    .launch, .word_settled, .hop, .hop_index, .move_fail, .moving,
    .state, .run, .busy, .cal_fail, .band_index, .band_code(band_code_held),
    .cp_en, .force_lo, .force_hi, .modulator_run, .lock_enable
  );

  band_cal bands (
    .ref_clk, .ref_rst_n, .count(fb_count),
    .search_start, .searching, .search_done, .search_ok, .probe_code, .probe_low, .probe_high,
    .band_total, .table_code, .table_low, .table_high,
    .pick_start(sequencer_pick | move_pick), .word(target), .pick_done, .pick_found, .pick_index
  );

  gain_trim trim (
    .ref_clk, .ref_rst_n,
    .row_start(sequencer_row | move_row),
    .row_low(table_low[band_index*12 +: 12]),
    .row_high(table_high[band_index*12 +: 12]),
    .row_ready,
    .single_start,
    .single_low(table_low[hop_index*12 +: 12]),
    .single_high(table_high[hop_index*12 +: 12]),
    .single_nint, .single_ready,
    .word_load, .load_nint, .hop_load(hop), .icp_code(icp_code_trimmed)
  );

  step_ctrl moves (
    .ref_clk, .ref_rst_n, .fb_clk, .fb_rst_n,
    .run, .launch, .target, .target_write, .dither_en,
    .band_index, .table_low, .table_high,
    .pick_start(move_pick), .pick_done, .pick_found, .pick_index,
    .row_ready, .row_start(move_row), .single_start, .single_nint, .hop_index, .single_ready,
    .word_load, .load_nint, .hop, .move_fail, .moving, .word_settled,
    .nint_fb, .frac_fb, .dither_fb
  );

  fb_counter feedback_count (
    .ref_clk, .ref_rst_n, .fb_clk, .fb_rst_n, .count(fb_count)
  );

  lock_detect lock_detector (
    .ref_clk, .ref_rst_n, .enable(lock_enable), .count(fb_count), .lock
  );

  // The modulator is held in reset outside RUN, so the divider counts at exactly COUNT_RATIO.
  mash111 #(.RESET_RATIO(5'(COUNT_RATIO)), .PIPELINED(1'b1)) modulator (
    .clk(fb_clk), .rst_n(modulator_run), .nint(nint_fb), .frac(frac_fb), .dither_en(dither_fb), .ratio
  );

  // test overrides
  assign band_code = band_override ? band_override_code : band_code_held;
  assign icp_code  = icp_override ? icp_override_code : icp_code_trimmed;

endmodule
