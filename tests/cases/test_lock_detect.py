import random
import subprocess
from pathlib import Path

import pytest

from coiquad import control

ROOT = Path(__file__).resolve().parents[2]
WINDOW = control.LOCK_WINDOW


def flags(windows):
    detector = control.LockDetector()
    return [detector.window(edges) for edges in windows]


# reference rule

def test_exact_windows_lock_after_a_full_run():
    assert flags([WINDOW] * 6) == [False] * (control.LOCK_WINDOWS - 1) + [True] * (7 - control.LOCK_WINDOWS)


def test_windows_one_off_that_cancel_keep_lock():
    # an in-band move pushes an edge across a window boundary and back
    result = flags([WINDOW] * 4 + [WINDOW + 1, WINDOW - 1] * 5)
    assert all(result[3:])


def test_constant_one_percent_error_never_locks_and_drops_lock():
    # 64 * 1.01 edges a window: every window is within one edge, the sum is not
    edges = [int((k + 1) * WINDOW * 1.01) - int(k * WINDOW * 1.01) for k in range(40)]
    assert max(abs(e - WINDOW) for e in edges) <= 1
    assert not any(flags(edges))
    locked_first = flags([WINDOW] * 4 + edges)
    assert locked_first[3]
    assert not locked_first[-1]
    assert locked_first.index(False, 4) <= 4 + 3


@pytest.mark.parametrize("slip", [+2, -2])
def test_a_window_off_by_two_drops_lock(slip):
    assert flags([WINDOW] * 4 + [WINDOW + slip]) == [False] * 3 + [True, False]


def test_slow_and_fast_errors_drop_alike():
    assert flags([WINDOW] * 4 + [WINDOW + 1] * 2)[-1] is False
    assert flags([WINDOW] * 4 + [WINDOW - 1] * 2)[-1] is False
    assert flags([WINDOW] * 4 + [WINDOW + 1])[-1] is True


# RTL against the reference

BENCH = """`timescale 1ns/1ps
module lock_bench;
  logic clk = 0, rst_n = 0, enable = 0;
  logic [11:0] count = 0;
  wire lock;
  integer file, edges;
  always #10 clk = ~clk;
  lock_detect dut (.ref_clk(clk), .ref_rst_n(rst_n), .enable(enable), .count(count), .lock(lock));
  initial begin
    file = $fopen("windows.txt", "r");
    repeat (2) @(posedge clk);
    @(negedge clk) begin rst_n = 1; enable = 1; end
    @(negedge clk);
    while ($fscanf(file, "%d", edges) == 1) begin
      count = count + 12'(edges);
      repeat (WINDOW_CYCLES) @(negedge clk);
      $display("flag %0d", lock);
    end
    $finish;
  end
endmodule
"""


def rtl_flags(tmp_path, windows):
    (tmp_path / "windows.txt").write_text("".join(f"{edges}\n" for edges in windows))
    (tmp_path / "lock_bench.sv").write_text(BENCH.replace("WINDOW_CYCLES", str(WINDOW)))
    compiled = tmp_path / "lock_bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(ROOT / "rtl" / "pll_ctrl_pkg.sv"),
                    str(ROOT / "rtl" / "lock_detect.sv"), str(tmp_path / "lock_bench.sv")], check=True)
    out = subprocess.run(["vvp", "-n", str(compiled)], cwd=tmp_path, capture_output=True, text=True,
                         check=True).stdout
    return [line == "flag 1" for line in out.splitlines() if line.startswith("flag")]


def test_rtl_follows_the_reference(tmp_path):
    generator = random.Random(3)
    windows = [WINDOW] * 5 + [WINDOW + 1, WINDOW - 1] * 3
    for _ in range(300):
        windows.append(WINDOW + generator.choice([0, 0, 0, 0, 1, -1, 1, -1, 2, -2, 5]))
    windows += [WINDOW] * 5 + [WINDOW + 1] * 3
    got = rtl_flags(tmp_path, windows)
    # each window's edges are added to the count just after the window opens
    assert got == flags(windows)
    assert any(got) and not all(got)
