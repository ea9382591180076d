"""Tests of the command benches' netlist handling (benches/wcnet.py) and of stab's and the hump's readings
(benches/stab.py, benches/wchump.py).

Inputs: tests/cases/wc_core_flat.spice, a small hand-written flat wc_core as extraction writes it (devices
renumbered, x1/n as x1_n, parasitic capacitors, one second-stage nfet written source first); the same with
the OA's inner nets unnamed, where the break must fail; the project's own schematic cells (hierarchical)."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import stab  # noqa: E402
import wchump  # noqa: E402
import wcdeck  # noqa: E402
import wcnet  # noqa: E402


def schematic_text():
    """The cells as signoff hands them to a command bench: every .subckt of wc_core's files in one text."""
    names = ["wc_loop_sense", "wc_loop_ref", "wc_oa", "wc_core"]
    return "\n".join((ROOT / "cells" / f"{n}.spice").read_text() for n in names)


def test_flat_extracted_like_break():
    text = (CASES / "wc_core_flat.spice").read_text()
    broken, info = wcnet.break_at_oa_output(text, "xoa", "vout")
    assert set(info["side"]) == {"x9", "x10", "x11", "x12", "x13", "c1"}
    assert set(info["i2"]) == {"x9", "x10"}
    ports, elements = wcnet.flat_core(broken)
    el = {e.name: e for e in elements}
    assert el["x9"].nets == ["vssa", "xoa_n1", "voa_stab", "vssa"]
    assert el["x11"].nets[0] == "voa_stab" and el["c1"].nets == ["voa_stab", "xoa_n1"]
    # the loops and the wire load stay on VOUT
    for name in ("x0", "x3", "x5", "x6", "c0"):
        assert "vout" in el[name].nets and "voa_stab" not in el[name].nets
    assert el["vstab"].nets == ["vout", "voa_stab"] and el["istab"].nets == ["vssa", "vout"]
    assert ports == ["vout", "v1", "v2", "range", "pd", "hold", "force", "vdda", "vssa"]


def test_flat_without_oa_nets_fails():
    text = (CASES / "wc_core_flat_unnamed.spice").read_text()
    with pytest.raises(wcnet.NetlistError, match="output stage was not found"):
        wcnet.break_at_oa_output(text, "xoa", "vout")


def test_schematic_is_found_and_broken():
    oa, out = wcnet.schematic_oa()
    assert (oa, out) == ("xoa", "vout")
    broken, info = wcnet.break_at_oa_output(schematic_text())
    assert info["side"] and all(n.startswith("xxoa_") for n in info["side"])
    assert info["i2"] and set(info["i2"]) <= set(info["side"])
    _, elements = wcnet.flat_core(broken)
    loops = [e for e in elements if e.name.startswith(("xxsense_", "xxref_"))]
    assert loops and not any("voa_stab" in e.nets for e in loops)
    # a child's inner net becomes <instance>_<net>, as extraction writes it
    assert any("xoa_n1" in e.nets for e in elements)


def test_missing_core_fails():
    with pytest.raises(wcnet.NetlistError, match="no .subckt wc_core"):
        wcnet.flat_core(".subckt other a b\nR1 a b 1k\n.ends other\n")


def test_core_call_follows_port_order():
    text = ".subckt wc_core VSSA VOUT V1\nR1 VOUT V1 1k\nR2 V1 VSSA 1k\n.ends wc_core\n"
    assert wcnet.core_call(text, {"vout": "o", "v1": "a", "vssa": "g"}) == "XCORE g o a wc_core"
    with pytest.raises(wcnet.NetlistError, match="not known"):
        wcnet.core_call(text, {"vout": "o"})


def test_upper_root_known_answer():
    v = np.linspace(0.3, 1.6, 66)
    f = 0.01 - 2.0 * (v - 0.7) ** 2          # hump 10 mV at 0.7 V, roots at 0.7 +- 0.0707 V
    assert wchump.upper_root(v, f) == pytest.approx(0.7 + np.sqrt(0.005), abs=2e-3)
    with pytest.raises(wcdeck.BenchError, match="no high state"):
        wchump.upper_root(v, f - 0.02)
    with pytest.raises(wcdeck.BenchError, match="sweep's end"):
        wchump.upper_root(v, v - 2.0)
    with pytest.raises(wcdeck.BenchError, match="beyond the sweep"):
        wchump.upper_root(v, 0.01 - 0.001 * (v - 0.7) ** 2 + 0.0 * v)


def test_hump_results_and_failed_search():
    log = "HUMP sw1 10.1 0.01 3\nHUMP own0 0 3.0 1\n"
    assert wchump.results(log) == {"sw1": (10.1, 0.01, 3), "own0": (0.0, 3.0, 1)}
    with pytest.raises(wcdeck.BenchError, match="did not converge"):
        wchump.results(log + "HUMPFAIL h4_1 512 -3 40\n")


@pytest.mark.parametrize("f2_over_fu, pm", [(1.0, 90 - np.degrees(np.arctan(np.sqrt((np.sqrt(5) - 1) / 2)))),
                                            (1e3, 90 - np.degrees(np.arctan(1e-3)))])
def test_phase_margin_known_answer(f2_over_fu, pm):
    fu = 1e6
    f = np.logspace(3, 9, 241)
    t = fu / (1j * f) / (1 + 1j * f / (f2_over_fu * fu))
    crossings, ph0, mag0 = stab.margin(f, t)
    assert len(crossings) == 1
    assert crossings[0][1] == pytest.approx(pm, abs=0.2)
    assert ph0 == pytest.approx(-90, abs=1)
    # the same loop with the wrong sign reads a low-frequency phase near +90 or -270, which stab refuses
    _, ph0_neg, _ = stab.margin(f, -t)
    assert not -135 < ph0_neg < 20
