import random
import subprocess
from pathlib import Path

from coiquad import mash

ROOT = Path(__file__).resolve().parents[2]

BENCH = """`timescale 1ns/1ps
module pipeline_bench;
  logic clk = 0, rst_n = 0, dither_en = 0;
  logic [4:0] nint = 12;
  logic [19:0] frac = 0;
  wire [4:0] single, pipelined;
  integer file, next_nint, next_frac, next_dither;
  always #5 clk = ~clk;
  mash111 #(.RESET_RATIO(5'd8)) reference (.clk, .rst_n, .nint, .frac, .dither_en, .ratio(single));
  mash111 #(.RESET_RATIO(5'd8), .PIPELINED(1'b1)) dut (.clk, .rst_n, .nint, .frac, .dither_en,
                                                       .ratio(pipelined));
  initial begin
    file = $fopen("words.txt", "r");
    #12 rst_n = 1;
    while ($fscanf(file, "%d %d %d", next_nint, next_frac, next_dither) == 3) begin
      @(posedge clk); #1;
      $display("%0d %0d", single, pipelined);
      nint = next_nint; frac = next_frac; dither_en = next_dither;
    end
    $finish;
  end
endmodule
"""


def run(tmp_path, words):
    (tmp_path / "words.txt").write_text("".join(f"{n} {f} {d}\n" for n, f, d in words))
    (tmp_path / "bench.sv").write_text(BENCH)
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl" / "mash111.sv"),
                    str(tmp_path / "bench.sv")], check=True)
    out = subprocess.run(["vvp", "-n", str(binary)], cwd=tmp_path, capture_output=True, text=True, check=True)
    rows = [tuple(map(int, line.split())) for line in out.stdout.splitlines() if line[:1].isdigit()]
    return [row[0] for row in rows], [row[1] for row in rows]


def test_pipelined_ratios_are_the_single_cycle_ones_later(tmp_path):
    generator = random.Random(11)
    words, nint, frac, dither = [], 12, 3 << 17, 0
    for _ in range(6000):
        if generator.random() < 0.01:
            frac = generator.randrange(1 << 20)
        if generator.random() < 0.005:
            nint = generator.randint(7, 17)
        if generator.random() < 0.002:
            dither ^= 1
        words.append((nint, frac, dither))
    single, pipelined = run(tmp_path, words)
    delay = mash.PIPELINE_EDGES
    assert len(single) == len(words)
    assert pipelined[delay:] == single[:-delay]
    assert pipelined[:delay + mash.SYNC_EDGES] == [mash.RESET_RATIO] * (delay + mash.SYNC_EDGES)
    # one edge more or less does not line up
    assert pipelined[delay + 1:] != single[:-delay - 1]
    assert pipelined[delay - 1:] != single[:-delay + 1]


def test_pipelined_constant_word_follows_the_reference(tmp_path):
    words = [(15, 3 << 17, 0)] * 400
    _, pipelined = run(tmp_path, words)
    # row k is the ratio after the (k + 1)th edge from release; the word is in place before the modulator's first step
    expected = mash.expected_after_release(15, 3 << 17, len(words) - mash.PIPELINE_EDGES)
    assert pipelined[:mash.PIPELINE_EDGES] == [mash.RESET_RATIO] * mash.PIPELINE_EDGES
    assert pipelined[mash.PIPELINE_EDGES:] == list(expected)
