"""Tests of the seq bench's script (benches/seq.py): its reading of the Icarus bench's summary line, and its
failure when Icarus is missing, the compile fails or the simulation stops with an error."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import seq  # noqa: E402

GOOD = """VCD info: nothing
FAIL at 91080000: inconsistent (bit_ST 1, bit_TF 0): invalid (valid 1 invalid 0 code 1)
seq_tb summary: checks=155 failures=3 unknown_outputs=12
tests/rtl/tb_wc_seq.sv:275: $finish called at 341660000 (1ps)
"""


def test_known_summary():
    assert seq.parse_summary(GOOD) == {"checks": 155, "failures": 3, "unknown_outputs": 12}


def test_failures_and_unknowns_not_swapped():
    text = "seq_tb summary: checks=9 failures=0 unknown_outputs=7\n"
    assert seq.parse_summary(text) == {"checks": 9, "failures": 0, "unknown_outputs": 7}


def test_missing_summary_fails():
    text = GOOD.replace("seq_tb summary: checks=155 failures=3 unknown_outputs=12\n", "")
    with pytest.raises(seq.BenchError, match="no summary"):
        seq.parse_summary(text)


def test_empty_output_fails():
    with pytest.raises(seq.BenchError):
        seq.parse_summary("")


@pytest.mark.parametrize("line", [
    "seq_tb summary: checks=155 failures=x unknown_outputs=0",       # not a number
    "seq_tb summary: checks=155 failures=0",                         # truncated
    "seq_tb summary: checks=155 failures=-1 unknown_outputs=0",      # negative
    "seq_tb summary: checks=155 unknown_outputs=0 failures=0",       # fields swapped
    "seq_tb summary: checks=155 failures=0 unknown_outputs=0 extra",
])
def test_garbled_summary_fails(line):
    with pytest.raises(seq.BenchError, match="garbled"):
        seq.parse_summary(line + "\n")


def test_two_summaries_fail():
    with pytest.raises(seq.BenchError, match="2 summary lines"):
        seq.parse_summary("seq_tb summary: checks=1 failures=0 unknown_outputs=0\n" * 2)


def test_no_checks_fails():
    with pytest.raises(seq.BenchError, match="no check"):
        seq.parse_summary("seq_tb summary: checks=0 failures=0 unknown_outputs=0\n")


# ---- the run: a missing tool, a failed compile and a crashed simulation each fail

def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(seq.BenchError, match="not found"):
        seq.run(tmp_path / "run")


def test_compile_error_fails(tmp_path):
    src = tmp_path / "bad.sv"
    src.write_text("module tb_wc_seq; initial begin $display(\"x\") end endmodule\n")   # missing ';'
    with pytest.raises(seq.BenchError, match="compile failed"):
        seq.run(tmp_path / "run", sources=[str(src)])


def test_fatal_simulation_fails(tmp_path):
    src = tmp_path / "crash.sv"
    src.write_text("module tb_wc_seq; initial begin\n"
                   "  $display(\"seq_tb summary: checks=1 failures=0 unknown_outputs=0\");\n"
                   "  $fatal(1, \"cycle limit\");\nend endmodule\n")
    with pytest.raises(seq.BenchError, match="simulation failed"):
        seq.run(tmp_path / "run", sources=[str(src)])
