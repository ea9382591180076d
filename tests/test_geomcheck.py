"""Tests of tools/geomcheck.py: the parser finds every MOS geometry of a netlist, and the kit run flags the
geometry that the kit's ss section refuses (pfet_01v8 W 0.42 L 20, Pclm < 0) while passing its neighbour."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import geomcheck  # noqa: E402

NETLIST = """* test input
.subckt t A B VDDA VSSA
XM1 A B VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 A B VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same geometry
XM3 A B VDDA VDDA sky130_fd_pr__pfet_01v8
+ w=32 l=1 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XCC A B sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends t
"""


def test_parser(tmp_path):
    f = tmp_path / "t.spice"
    f.write_text(NETLIST)
    geos = geomcheck.geometries([f])
    assert set(geos) == {("sky130_fd_pr__nfet_01v8", 4.0, 0.5, 1), ("sky130_fd_pr__pfet_01v8", 32.0, 1.0, 8)}
    assert geos[("sky130_fd_pr__nfet_01v8", 4.0, 0.5, 1)] == ["t.spice:XM1", "t.spice:XM2"]


def test_size_without_number_fails(tmp_path):
    f = tmp_path / "t.spice"
    f.write_text("XM1 A B C D sky130_fd_pr__nfet_01v8 w={wn} l=1\n")
    with pytest.raises(geomcheck.CheckError, match="not a plain number"):
        geomcheck.geometries([f])


def test_kit_flags_the_ss_pclm_stop(tmp_path, capsys):
    f = tmp_path / "t.spice"
    f.write_text("XBAD A B C D sky130_fd_pr__pfet_01v8 W=0.42 L=20\n"
                 "XOK A B C D sky130_fd_pr__pfet_01v8 W=0.42 L=15\n")
    assert geomcheck.main([str(f), "--out", str(tmp_path / "run"), "--jobs", "2"]) == 1
    out = capsys.readouterr().out
    assert "W 0.42 L 20 nf 1: FAILS ss: Fatal: Pclm" in out
    assert "W 0.42 L 15 nf 1: ok" in out
    assert "1 failing" in out


def test_no_device_fails(tmp_path):
    f = tmp_path / "t.spice"
    f.write_text("* nothing\nR1 a b 1k\n")
    assert geomcheck.main([str(f), "--out", str(tmp_path / "run")]) == 1
