"""Tests of benches/wcdeck.py run_ngspice: the echoed results come back whole from ngspice's output, its messages
go to a file of their own, and an error among the messages fails the run."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import wcdeck  # noqa: E402

DECK = """* run_ngspice test
R1 a 0 1k
V1 a 0 1
.control
op
echo "HUMP sw0 -9.18 0.00001 6"
{extra}
.endc
.end
"""


def test_results_and_messages_apart(tmp_path):
    deck = tmp_path / "ok.sp"
    deck.write_text(DECK.format(extra="echo done"))
    text, cpu = wcdeck.run_ngspice(deck, tmp_path / "ok.log")
    assert "HUMP sw0 -9.18 0.00001 6" in text.splitlines()
    assert (tmp_path / "ok.log.err").exists()
    assert cpu >= 0


def test_error_in_messages_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text(DECK.format(extra="let x = nosuchvector + 1"))
    with pytest.raises(wcdeck.BenchError, match="ok.log|bad.log"):
        wcdeck.run_ngspice(deck, tmp_path / "bad.log")
    assert "nosuchvector" in (tmp_path / "bad.log.err").read_text()
    assert "nosuchvector" not in (tmp_path / "bad.log").read_text()
