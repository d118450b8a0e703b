import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "reset.tcl"

TINY = """`timescale 1ns/1ps
module tiny (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] data,
  output logic [3:0] held,
  output logic       loose,
  output logic [1:0] unreset
);
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) held <= '0;
    else        held <= data;
  always_ff @(posedge clk)
    unreset <= unreset + 2'd1;
endmodule
"""


def run(*arguments, cwd=ROOT):
    return subprocess.run(["tclsh", str(BENCH), *map(str, arguments)], cwd=cwd,
                          capture_output=True, text=True, timeout=120)


def figures(stdout):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", stdout, re.M)}


def tiny_bench(tmp_path, text=TINY):
    source = tmp_path / "tiny.sv"
    source.write_text(text)
    return run("-top", "tiny", "-clock", "clk:10", "-reset", "rst_n", "-out", tmp_path / "run", source)


def test_undriven_and_unreset_outputs_are_counted(tmp_path):
    result = tiny_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # loose is never driven and unreset counts up from X; held is reset
    assert values["unknown_outputs"] == 3
    assert values["output_bits"] == 7
    assert "loose[0]" in result.stdout and "unreset[1]" in result.stdout and "held" not in result.stdout


def test_known_outputs_count_zero(tmp_path):
    text = TINY.replace("  always_ff @(posedge clk)\n    unreset <= unreset + 2'd1;\n",
                        "  assign unreset = 2'b10;\n").replace("output logic       loose,",
                                                               "output logic       loose = 1'b1,")
    result = tiny_bench(tmp_path, text)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["unknown_outputs"] == 0


def test_pll_ctrl_outputs_all_known(tmp_path):
    result = run("-out", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # reg_rdata 32, lock 1, band_code 6, icp_code 6, cp_en, force_lo, force_hi and ratio 5
    assert values["output_bits"] == 53
    assert values["unknown_outputs"] == 0
    assert values["reset_check_cycles"] == 8


def test_missing_source_fails(tmp_path):
    result = run("-top", "tiny", "-clock", "clk:10", "-out", tmp_path, tmp_path / "absent.sv")
    assert result.returncode != 0


def test_compile_error_fails(tmp_path):
    result = tiny_bench(tmp_path, TINY.replace("endmodule", "endmodul"))
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_missing_log_fails(tmp_path):
    source = tmp_path / "tiny.sv"
    source.write_text(TINY)
    result = run("-top", "tiny", "-clock", "clk:10", "-log", tmp_path / "absent.log", source)
    assert result.returncode != 0


@pytest.mark.parametrize("log", [
    "output held 0000\noutput loose 1\noutput unreset 00\n",
    "output held 0000\noutput loose 1\nreset bench done\n",
    "output held 0000\noutput loose 1\noutput unreset 0?\nreset bench done\n",
    "output held 0000\noutput held 0000\noutput loose 1\noutput unreset 00\nreset bench done\n",
    "",
])
def test_garbled_log_fails(tmp_path, log):
    source = tmp_path / "tiny.sv"
    source.write_text(TINY)
    path = tmp_path / "garbled.log"
    path.write_text(log)
    result = run("-top", "tiny", "-clock", "clk:10", "-log", path, source)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_clean_log_parses(tmp_path):
    source = tmp_path / "tiny.sv"
    source.write_text(TINY)
    path = tmp_path / "clean.log"
    path.write_text("output held 0x00\noutput loose z\noutput unreset 01\nreset bench done\n")
    result = run("-top", "tiny", "-clock", "clk:10", "-log", path, source)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["unknown_outputs"] == 2
