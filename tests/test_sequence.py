"""Tests of the benches' copy of the sequencer's timing (benches/wcdeck.py: seq_counts, Sequence): the counts
come from rtl/wc_seq.sv, and the times follow its state machine (a known answer at 50 MHz, both range
orders); a file without the counts fails."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import wcdeck  # noqa: E402

RTL = """module wc_seq #(
    parameter int unsigned T_PU     = 100,
    parameter int unsigned T_F      = 25,
    parameter int unsigned T_W      = 400,
    parameter int unsigned T_S      = 25,
    parameter int unsigned T_MAX    = 2000,
    parameter int unsigned N_RANGES = 2,
    parameter logic [N_RANGES-1:0] RANGE_LIST = 2'b10
) ();
endmodule
"""


def test_counts_of_the_project_rtl():
    k = wcdeck.seq_counts()
    assert (k["T_PU"], k["T_F"], k["T_W"], k["T_S"], k["ranges"]) == (100, 25, 400, 25, [0, 1])


def test_times_known_answer(tmp_path):
    f = tmp_path / "seq.sv"
    f.write_text(RTL)
    seq = wcdeck.Sequence(t_pd=0.1e-6, counts=wcdeck.seq_counts(f))
    assert seq.t_hold == pytest.approx(2.1e-6)
    tf, st = seq.tries
    assert tf["range"] == 0 and st["range"] == 1
    assert tf["t_force"] == pytest.approx(2.12e-6) and tf["t_release"] == pytest.approx(2.62e-6)
    assert tf["t_s1"] == pytest.approx(10.62e-6) and tf["t_s2"] == pytest.approx(11.12e-6)
    assert tf["t_out1"] == pytest.approx(10.58e-6)            # two synchroniser flops
    assert st["t_range"] == pytest.approx(11.12e-6) and st["t_force"] == pytest.approx(11.14e-6)
    assert st["t_release"] == pytest.approx(11.64e-6) and st["t_s2"] == pytest.approx(20.14e-6)
    assert seq.upto(1) == [tf, st] and seq.upto(0) == [tf]
    src = seq.sources(1.8)
    assert "VFORCE force_s 0 PWL(0 0 2.12e-06 0 2.121e-06 1.8 2.62e-06 1.8 2.621e-06 0 1.114e-05 0" in src
    assert "VRANGE range_s 0 PWL(0 0 1.112e-05 0 1.1121e-05 1.8)" in src


def test_other_range_order(tmp_path):
    f = tmp_path / "seq.sv"
    f.write_text(RTL.replace("2'b10", "2'b01"))
    seq = wcdeck.Sequence(counts=wcdeck.seq_counts(f))
    assert [tr["range"] for tr in seq.tries] == [1, 0]
    assert "VRANGE range_s 0 PWL(0 1.8 1.112e-05 1.8 1.1121e-05 0)" in seq.sources(1.8)


def test_missing_count_fails(tmp_path):
    f = tmp_path / "seq.sv"
    f.write_text(RTL.replace("T_W      = 400,", ""))
    with pytest.raises(wcdeck.BenchError, match="no parameter T_W"):
        wcdeck.seq_counts(f)
