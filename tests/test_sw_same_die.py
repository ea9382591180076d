"""Tests of the sw bench's same-die check (benches/sw.py, check_same_die): the delvto of the bench's own probe
nfet must lie on one line in the knob at every point of a search, with the probe's geometry factor as its
slope. Inputs are raw files that ngspice writes here from typed-in values (tests/cases/make_cases.py's
writer): a line passes; a 0.5 mV jump at one point (a new mismatch draw) fails; a 2 uV jump fails; a probe
that does not follow the knob, or follows half of it, fails; too few points fail; a missing vector fails."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import make_cases  # noqa: E402
import sw  # noqa: E402
import wcdeck  # noqa: E402

KNOB = [-32.0, 32.0, 0.0, 16.0, 8.0, 4.0, 6.0, 7.0]
G = 2.19e-3            # delvto per mV of knob (the probe's geometry factor, W 0.42 L 0.5)
BASE = -4.1e-4         # the corner's and the mismatch draw's shift at knob 0


def write(folder, name, knob, delvto, with_delvto=True):
    lines = ["* same-die check cases", make_cases.GENERATED, "R1 a 0 1k", ".control", "op", "setplot new",
             f"compose knob_mv values {make_cases._values(knob)}",
             f"compose s1 values {make_cases._values([0.0] * len(knob))}",
             f"compose s2 values {make_cases._values([0.0] * len(knob))}"]
    vectors = "knob_mv s1 s2"
    if with_delvto:
        lines.append(f"compose probe_delvto values {make_cases._values(delvto)}")
        vectors += " probe_delvto"
    lines += [f"write {name} {vectors}", ".endc", ".end"]
    make_cases.run_ngspice(folder, name.replace(".raw", ".sp"), "\n".join(lines) + "\n")
    return folder / name


def test_line_passes(tmp_path):
    raw = write(tmp_path, "line.raw", KNOB, [BASE + G * k for k in KNOB])
    assert sw.check_same_die(raw) < 1e-7


@pytest.mark.parametrize("jump", [5e-4, 2e-6, -5e-4])
def test_new_draw_fails(tmp_path, jump):
    delvto = [BASE + G * k for k in KNOB]
    delvto[5] += jump
    raw = write(tmp_path, "jump.raw", KNOB, delvto)
    with pytest.raises(wcdeck.BenchError, match="mismatch sample changed"):
        sw.check_same_die(raw)


@pytest.mark.parametrize("slope", [0.0, G / 2, -G])
def test_probe_off_the_knob_fails(tmp_path, slope):
    raw = write(tmp_path, "flat.raw", KNOB, [BASE + slope * k for k in KNOB])
    with pytest.raises(wcdeck.BenchError, match="did not reach the die"):
        sw.check_same_die(raw)


def test_too_few_points_fail(tmp_path):
    raw = write(tmp_path, "short.raw", KNOB[:2], [BASE + G * k for k in KNOB[:2]])
    with pytest.raises(wcdeck.BenchError, match="too few points"):
        sw.check_same_die(raw)


def test_missing_vector_fails(tmp_path):
    raw = write(tmp_path, "nodelvto.raw", KNOB, [], with_delvto=False)
    with pytest.raises(wcdeck.BenchError, match="cannot read"):
        sw.check_same_die(raw)
