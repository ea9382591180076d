"""Tests of tools/swcompare.py: two folders of sw runs, paired by run folder; known differences in both
orders; a run on one side only, a missing figure and an empty folder fail."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import swcompare  # noqa: E402


def runs(top, values):
    for run, (st, tf) in values.items():
        d = top / "spec" / "sw" / run
        d.mkdir(parents=True)
        (d / "command.log").write_text(f"sw_st_mv = {st}\nsw_tf_mv = {tf}\ncpu_s = 9.9\n")
    return top


def test_known_differences_both_orders(tmp_path):
    a = runs(tmp_path / "a", {"tt_1.62": (6.047, -9.422), "ss_1.62": (-10.828, -25.828)})
    b = runs(tmp_path / "b", {"tt_1.62": (6.125, -9.422), "ss_1.62": (-10.828, -25.984)})
    figs = swcompare.DEFAULT
    lines, worst = swcompare.compare(swcompare.read(a, figs), swcompare.read(b, figs), figs)
    assert worst == pytest.approx({"sw_st_mv": 0.078, "sw_tf_mv": 0.156})
    assert "(+0.078)" in " ".join(lines) and "(-0.156)" in " ".join(lines)
    _, back = swcompare.compare(swcompare.read(b, figs), swcompare.read(a, figs), figs)
    assert back == pytest.approx(worst)


def test_run_on_one_side_only_fails(tmp_path):
    a = runs(tmp_path / "a", {"tt_1.62": (6.0, -9.0), "ss_1.62": (-10.0, -25.0)})
    b = runs(tmp_path / "b", {"tt_1.62": (6.0, -9.0)})
    figs = swcompare.DEFAULT
    with pytest.raises(ValueError, match="one side only: ss_1.62"):
        swcompare.compare(swcompare.read(a, figs), swcompare.read(b, figs), figs)


def test_missing_figure_and_empty_folder_fail(tmp_path):
    a = runs(tmp_path / "a", {"tt_1.62": (6.0, -9.0)})
    with pytest.raises(ValueError, match="has no dist_st_mv"):
        swcompare.read(a, ("dist_st_mv",))
    (tmp_path / "empty").mkdir()
    with pytest.raises(ValueError, match="no command.log"):
        swcompare.read(tmp_path / "empty", swcompare.DEFAULT)
    assert swcompare.main([str(tmp_path / "empty"), str(a)]) == 1
