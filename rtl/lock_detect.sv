`timescale 1ns/1ps

// Lock flag from fb_clk counts over windows of LOCK_WINDOW reference cycles.
// Lock is declared when LOCK_WINDOWS windows in a row each count within one edge of LOCK_WINDOW and
// their total is exact. While locked we add up every window's difference, and the flag drops when that
// sum reaches LOCK_SLIP either way or a single window is off by two or more, so a within_one constant
// frequency error that never upsets one window still drops lock within a few windows.
module lock_detect
  import pll_ctrl_pkg::*;
(
  input  logic        ref_clk,
  input  logic        ref_rst_n,
  input  logic        enable,
  input  logic [11:0] count,
  output logic        lock
);

  localparam int TIMER_BITS = $clog2(LOCK_WINDOW);
  localparam int RUN_BITS   = $clog2(LOCK_WINDOWS + 1);
  localparam int SUM_BITS   = $clog2(LOCK_WINDOWS + 1) + 2;
  localparam int SLIP_BITS  = $clog2(LOCK_SLIP + 1) + 2;

  logic                         started;
  logic [TIMER_BITS-1:0]        timer;
  logic [11:0]                  window_start;
  logic [RUN_BITS-1:0]          run;
  logic [LOCK_WINDOWS-1:0][1:0] history;
  logic signed [SLIP_BITS-1:0]  slip;

  // this window's difference
  logic              window_end;
  logic [11:0]       edges;
  logic signed [11:0] difference;
  logic              within_one;

  assign window_end = started && timer == TIMER_BITS'(LOCK_WINDOW - 1);
  assign edges      = count - window_start;
  assign difference = $signed(edges - 12'(LOCK_WINDOW));
  assign within_one      = difference >= -12'sd1 && difference <= 12'sd1;

  // run of windows before lock
  logic [LOCK_WINDOWS-1:0][1:0] history_next;
  logic signed [SUM_BITS-1:0]   total;

  logic [1:0] difference_bits;

  assign difference_bits = difference[1:0];
  assign history_next    = {history[LOCK_WINDOWS-2:0], difference_bits};

  always_comb begin
    total = '0;
    for (int index = 0; index < LOCK_WINDOWS; index++)
      total = total + SUM_BITS'($signed(history_next[index]));
  end

  // slip while locked
  logic signed [SLIP_BITS-1:0] slip_next;

  assign slip_next = slip + SLIP_BITS'($signed(difference_bits));

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      started      <= 1'b0;
      timer        <= '0;
      window_start <= '0;
      run          <= '0;
      history      <= '0;
      slip         <= '0;
      lock         <= 1'b0;
    end else if (!enable) begin
      started      <= 1'b0;
      timer        <= '0;
      window_start <= '0;
      run          <= '0;
      history      <= '0;
      slip         <= '0;
      lock         <= 1'b0;
    end else if (!started) begin
      started      <= 1'b1;
      timer        <= '0;
      window_start <= count;
    end else begin
      timer <= window_end ? '0 : timer + 1'b1;

      if (window_end) begin
        window_start <= count;

        if (lock) begin
          if (!within_one || slip_next >= SLIP_BITS'(LOCK_SLIP) || slip_next <= -SLIP_BITS'(LOCK_SLIP)) begin
            lock    <= 1'b0;
            slip    <= '0;
            run     <= '0;
            history <= '0;
          end else begin
            slip <= slip_next;
          end
        end else if (!within_one) begin
          run     <= '0;
          history <= '0;
        end else begin
          history <= history_next;
          if (run < RUN_BITS'(LOCK_WINDOWS))
            run <= run + 1'b1;
          if (run >= RUN_BITS'(LOCK_WINDOWS - 1) && total == '0) begin
            lock <= 1'b1;
            slip <= '0;
          end
        end
      end
    end
  end

endmodule
