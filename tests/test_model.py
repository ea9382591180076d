"""Tests of the switching-point model (weighcorner/model.py) and of the model bench's readings (benches/model.py).

Inputs: curves with a known hump, roots and switching point (tests/cases/make_model_cases.py, written as raw
files into a temporary folder, binary and ascii, VOUT rising and falling, knob values out of order) and their
broken copies; a few typed-in figures of the kit (the sens table of this core: 16.07 mV for one W 0.42 L 0.5
nfet, 1.07 mV for a W 15 L 2 pfet; g of 2.16 and 1.03 from the kit's formula). No ngspice."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import make_model_cases as mc  # noqa: E402
import model as bench  # noqa: E402
import wcdeck  # noqa: E402
import wcnet  # noqa: E402
from weighcorner import model  # noqa: E402
from weighcorner.model import ModelError  # noqa: E402


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return mc.make_all(tmp_path_factory.mktemp("model_cases"))


# ---- hump and crossings -------------------------------------------------------------------------------------

@pytest.mark.parametrize("knob", [-40.0, 0.0, 20.0, 40.0])
def test_hump_known(knob):
    v, v1, v2 = mc.curve(knob)
    vh, h = model.hump(v, v2 - v1)
    assert vh == pytest.approx(mc.VH, abs=1e-4)
    assert h * 1e3 == pytest.approx(mc.HK * (knob - mc.KS), abs=1e-3)


def test_hump_takes_the_higher_of_two_and_not_the_end_at_zero():
    v = np.linspace(0, 1.6, 81)
    f = 0.010 - 0.4 * (v - 0.6) ** 2
    f = np.maximum(f, 0.014 - 0.4 * (v - 1.0) ** 2) - 0.02      # two local maxima: -10 mV at 0.6, -6 mV at 1.0
    f[0] = 0.0                                                     # the end at VOUT = 0 is higher still
    vh, h = model.hump(v, f)
    assert vh == pytest.approx(1.0, abs=1e-3) and h == pytest.approx(-0.006, abs=1e-5)
    vh2, h2 = model.hump(v, np.where(v < 0.8, f + 0.008, f))       # now the lower VOUT's maximum is the higher
    assert vh2 == pytest.approx(0.6, abs=1e-3) and h2 == pytest.approx(-0.002, abs=1e-5)


def test_hump_outside_the_sweep_fails():
    v = np.linspace(0.3, 1.6, 66)
    with pytest.raises(ModelError, match="no hump inside"):
        model.hump(v, -v)
    with pytest.raises(ModelError, match="upper end"):
        model.hump(v, 0.02 * np.sin(12 * v) + 0.1 * v)     # local maxima, and the end above them


@pytest.mark.parametrize("knob", [20.0, 40.0])
def test_crossings_known_roots(knob):
    v, v1, v2 = mc.curve(knob)
    cr = model.crossings(v, v2 - v1)
    lo, hi = mc.roots(knob)
    assert cr.zero == 0.0
    assert cr.unstable == pytest.approx(lo, abs=2e-3)
    assert cr.upper == pytest.approx(hi, abs=2e-3)
    assert cr.unstable < mc.VH < cr.upper


def test_crossings_with_the_oa_level():
    v, v1, v2 = mc.curve(40.0)
    level = 0.02                       # the hump must reach the OA's offset: the roots close in
    cr = model.crossings(v, v2 - v1, level)
    d = math.sqrt((1e-3 * mc.HK * (40.0 - mc.KS) - level) / mc.A)
    assert cr.unstable == pytest.approx(mc.VH - d, abs=2e-3) and cr.upper == pytest.approx(mc.VH + d, abs=2e-3)


def test_crossings_below_the_switching_point_only_zero():
    v, v1, v2 = mc.curve(0.0)
    cr = model.crossings(v, v2 - v1)
    assert (cr.zero, cr.unstable, cr.upper) == (0.0, None, None)


def test_crossings_need_a_rising_sweep():
    v, v1, v2 = mc.curve(40.0)
    with pytest.raises(ModelError, match="rising"):
        model.crossings(v[::-1], (v2 - v1)[::-1])


# ---- reading curves -----------------------------------------------------------------------------------------

@pytest.mark.parametrize("suffix", ["", "_ascii"])
def test_read_curve_binary_and_ascii(cases, suffix):
    c = model.read_curve(cases / f"curve_0{suffix}.raw", mc.KNOBS[0])
    v, v1, v2 = mc.curve(mc.KNOBS[0])
    assert c.knob_mv == mc.KNOBS[0]
    np.testing.assert_allclose(c.vout, v, atol=1e-12)
    np.testing.assert_allclose(c.f, v2 - v1, atol=1e-12)


def test_read_curve_falling_sweep(cases):
    rising = model.read_curve(cases / "curve_0.raw", mc.KNOBS[0])
    falling = model.read_curve(cases / "curve_falling.raw", mc.KNOBS[0])
    np.testing.assert_allclose(falling.vout, rising.vout)
    np.testing.assert_allclose(falling.f, rising.f)
    assert model.hump(falling.vout, falling.f) == pytest.approx(model.hump(rising.vout, rising.f))


@pytest.mark.parametrize("name, match", [("cut.raw", "cannot read|values, header says|points"),
                                         ("garbled.raw", "cannot read|non-finite|not numeric"),
                                         ("empty.raw", "missing or empty"),
                                         ("no_v2.raw", "no vector"),
                                         ("absent.raw", "missing or empty")])
def test_read_curve_broken_fails(cases, name, match):
    with pytest.raises(ModelError, match=match):
        model.read_curve(cases / "broken" / name, 0.0)


def test_make_curve_rejects_short_and_unsorted():
    with pytest.raises(ModelError, match="at least"):
        model.make_curve(0, [0, 1, 2], [0, 0, 0], [0, 0, 0])
    v = np.linspace(0, 1, 20)
    v[5] = v[3]
    with pytest.raises(ModelError, match="not monotonic"):
        model.make_curve(0, v, v, v)


# ---- the switching point ------------------------------------------------------------------------------------

def humps_of(cases, suffix=""):
    curves = [model.read_curve(cases / f"curve_{i}{suffix}.raw", k) for i, k in enumerate(mc.KNOBS)]
    return [c.knob_mv for c in curves], [1e3 * model.hump(c.vout, c.f)[1] for c in curves], curves


@pytest.mark.parametrize("order", ["as written", "sorted", "reversed"])
def test_switching_point_from_curves(cases, order):
    k, h, _ = humps_of(cases)
    idx = {"as written": list(range(len(k))), "sorted": list(np.argsort(k)), "reversed": list(np.argsort(k))[::-1]}[order]
    ks, slope = model.switching_point([k[i] for i in idx], [h[i] for i in idx])
    assert ks == pytest.approx(mc.KS, abs=0.01)          # a halved or sign-flipped point is far outside
    assert slope == pytest.approx(mc.HK, rel=0.005)


def test_switching_point_with_a_level():
    k = np.array([-40.0, -20.0, 0.0, 20.0, 40.0])
    h = mc.HK * (k - mc.KS) + 0.004 * (k - mc.KS) ** 2      # a little curvature
    ks, slope = model.switching_point(k, h, level_mv=0.5)
    assert mc.HK * (ks - mc.KS) + 0.004 * (ks - mc.KS) ** 2 == pytest.approx(0.5, abs=0.02)
    assert slope == pytest.approx(mc.HK + 0.008 * (ks - mc.KS), rel=0.02)


def test_switching_point_not_bracketed_or_falling_fails():
    k = [-40.0, -20.0, 0.0]
    with pytest.raises(ModelError, match="do not bracket"):
        model.switching_point(k, [-100.0, -50.0, -5.0])
    with pytest.raises(ModelError, match="does not grow"):
        model.switching_point(k, [50.0, 0.0, -50.0])
    with pytest.raises(ModelError, match="repeats"):
        model.switching_point([0.0, 0.0, 10.0], [-1.0, -1.0, 5.0])


def test_newton_step():
    assert model.newton_step(9.0, -0.1, 0.08, 2.3) == pytest.approx(9.0 + 0.18 / 2.3)
    with pytest.raises(ModelError):
        model.newton_step(9.0, -0.1, 0.0, -2.3)


def test_knob_slopes_eq4_eq5(cases):
    _, _, curves = humps_of(cases)
    dv1, dv2 = model.knob_slopes(curves, mc.VH)
    assert dv1 == pytest.approx(0.0, abs=1e-9)                # V1 is the same at every knob here
    assert dv2 * 1e3 == pytest.approx(mc.HK, rel=1e-3)       # F's knob slope at the hump is h


# ---- mismatch, mean, noise, misclassification -------------------------------------------------------------

def test_kit_mismatch_figures():
    assert model.g_factor("n", 0.42, 0.5) == pytest.approx(2.19, abs=0.01)    # the sw probe's slope
    assert model.g_factor("n", 4, 8) == pytest.approx(1.03, abs=0.01)
    assert model.sigma_delvto_mv("n", 0.42, 0.5) == pytest.approx(16.07, abs=0.01)
    assert model.sigma_delvto_mv("p", 15, 2) == pytest.approx(1.07, abs=0.01)
    with pytest.raises(ModelError):
        model.sigma_delvto_mv("x", 1, 1)


def test_sensitivity_signs():
    # a loop device that raises the hump 0.8 mV per mV moves the point down: S = -0.8 / h
    assert model.sensitivity(0.8, 0.0, 2.3) == pytest.approx(-0.8 / 2.3)
    # an OA device that raises the needed level 1 mV per mV moves it up
    assert model.sensitivity(0.0, 1.0, 2.3) == pytest.approx(1 / 2.3)
    with pytest.raises(ModelError):
        model.sensitivity(0.8, 0.0, 0.0)


def test_sigma_is_root_sum():
    groups = [(-0.35, 16.07, 48), (0.44, 1.07, 2), (0.35, 0.89, 1)]
    want = math.sqrt(0.35 ** 2 * 16.07 ** 2 / 48 + 0.44 ** 2 * 1.07 ** 2 / 2 + 0.35 ** 2 * 0.89 ** 2)
    assert model.sigma_mv(groups) == pytest.approx(want)
    assert model.sigma_mv([(0.35, 16.07, 48)]) == pytest.approx(model.sigma_mv([(-0.35, 16.07, 48)]))


def test_parallel_shift():
    n = model.parallel_shift_mv("n", 16.07, 48, 40.0)
    assert n == pytest.approx(-16.07 ** 2 / 80 * 47 / 48)
    assert model.parallel_shift_mv("p", 16.07, 48, 40.0) == pytest.approx(-n)
    assert model.parallel_shift_mv("n", 16.07, 1, 40.0) == 0.0
    assert model.parallel_shift_mv("n", 16.07, 48, math.inf) == 0.0


def test_noise_of_a_white_density():
    f = np.logspace(3, 8, 51)
    d = np.full_like(f, 3e-7)
    t_w = 8e-6
    assert model.noise_mv(f, d, t_w) == pytest.approx(1e3 * 3e-7 / math.sqrt(2 * t_w), rel=1e-6)
    with pytest.raises(ModelError, match="outside"):
        model.noise_mv(f, d, 1e-2)
    with pytest.raises(ModelError):
        model.noise_mv(f[::-1], d, t_w)


def test_distance_and_tail():
    assert model.distance_mv(7.3, 0) == 7.3 and model.distance_mv(7.3, 1) == -7.3
    assert model.miss_ppm(3.0, 1.0) == pytest.approx(1349.898, rel=1e-5)
    assert model.miss_ppm(0.0, 1.2) == pytest.approx(5e5)
    assert model.miss_ppm(-1.0, 1.0) == pytest.approx(841344.7, rel=1e-6)


def test_predict_known_range():
    groups = [dict(kind="n", w=0.42, l=0.5, n=48, dh=0.8, dvos=0.0, nvt_mv=40.0),
              dict(kind="p", w=15, l=2, n=2, dh=0.0, dvos=1.0, nvt_mv=58.0),
              dict(kind="p", w=15, l=2, n=2, dh=0.0, dvos=-1.0, nvt_mv=58.0)]
    r = model.predict(k_sw=-8.6, h=2.3, vos_mv=0.08, groups=groups, noise_in_mv=0.07, right_bit=1)
    s_n, s_p = -0.8 / 2.3, 1 / 2.3
    sig_n, sig_p = model.sigma_delvto_mv("n", 0.42, 0.5), model.sigma_delvto_mv("p", 15, 2)
    sig = math.sqrt(s_n ** 2 * sig_n ** 2 / 48 + 2 * s_p ** 2 * sig_p ** 2 / 2)
    assert r.sigma_mm == pytest.approx(sig, rel=1e-3)
    assert r.noise == pytest.approx(0.07 / 2.3)
    shift = s_n * model.parallel_shift_mv("n", sig_n, 48, 40.0)            # the pairs' shifts cancel
    assert r.shift == pytest.approx(shift, rel=1e-3) and r.shift > 0
    assert r.distance == pytest.approx(8.6 - shift, rel=1e-6)
    assert r.margin_sigma == pytest.approx(r.distance / math.hypot(sig, 0.07 / 2.3), rel=1e-3)
    assert r.miss_ppm == pytest.approx(model.miss_ppm(r.distance, r.sigma))


@pytest.mark.parametrize("values, larger, want", [({"st": 1.0, "tf": 2.5}, True, "tf"),
                                                  ({"st": 2.5, "tf": 1.0}, True, "st"),
                                                  ({"st": 1.0, "tf": 2.5}, False, "st"),
                                                  ({"st": 2.5, "tf": 1.0}, False, "tf")])
def test_worse_range_both_orders(values, larger, want):
    assert model.worse(values, larger) == (want, values[want])
    assert model.worse(dict(reversed(list(values.items()))), larger) == (want, values[want])


# ---- the bench's readings and groups ------------------------------------------------------------------------

LOG = """MODEL base st -2.8E-06
MODEL bal st 7.9E-05 -3.1E-06 1.2E-08
Doing analysis at TEMP = 25.000000
MODEL g st + 1.0E-05
MODEL loop st 3 - -0.000745
MODEL gmid st 3 3.6E-10 1.0E-08
"""


def test_readings_parse():
    r = bench.readings(LOG)
    assert r[("bal", "st")] == [7.9e-05, -3.1e-06, 1.2e-08]
    assert r[("loop", "st", "3", "-")] == [-0.000745]
    assert bench.need(r, ("gmid", "st", "3"), 2) == [3.6e-10, 1.0e-08]
    with pytest.raises(wcdeck.BenchError, match="no reading"):
        bench.need(r, ("g", "st", "-"))


@pytest.mark.parametrize("line", ["MODEL base st nan", "MODEL base st 1.0x", "MODEL what st 1", "MODEL base st"])
def test_readings_garbled_fail(line):
    with pytest.raises(wcdeck.BenchError):
        bench.readings(line + "\n")


def test_oa_input_break_and_groups():
    text = (ROOT / "tests" / "cases" / "wc_core_flat.spice").read_text()
    broken, info = wcnet.break_at_oa_input(text, "xoa", "v2")
    assert info["pair"] == ["x7"] and info["n1"] == "xoa_n1" and info["ports"][-1] == "v2_oa"
    _, elements = wcnet.flat_core(broken)
    el = {e.name: e for e in elements}
    assert el["x7"].nets[1] == "v2_oa"
    assert "v2" in el["x4"].nets and "v2" in el["x16"].nets          # the loop and the hold switch stay on V2
    groups = bench.core_groups(elements, "xoa_", {"vout", "v1", "v2"}, ("xsense_", "xref_"))
    side = {p.split(".")[-1]: g["side"] for g in groups for p in g["paths"]}
    assert side["x7"] == side["x8"] == "oa"
    assert side["x0"] == side["x4"] == side["x5"] == "loop"
    assert side["x11"] == "bias"          # the output pfet: off the first stage
    assert side["x9"] == "oa"             # the second stage's gate is the first stage's output


def test_groups_join_drain_source_swaps():
    text = """.subckt wc_core VOUT V1 V2 RANGE PD HOLD FORCE VDDA VSSA
X0 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X1 V1 VOUT VOUT VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X2 V1 VOUT VOUT VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
X3 xoa_n1 V2_OA xoa_tail xoa_tail sky130_fd_pr__pfet_01v8 w=15 l=2
X4 xoa_nm V1 xoa_tail xoa_tail sky130_fd_pr__pfet_01v8 w=15 l=2
.ends wc_core
"""
    _, elements = wcnet.flat_core(text)
    groups = bench.core_groups(elements, "xoa_", {"vout", "v1", "v2"}, ("xsense_", "xref_"))
    n = sorted((g["n"], g["w"]) for g in groups if g["side"] == "loop")
    assert n == [(1, 0.84), (2, 0.42)]
