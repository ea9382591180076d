"""Tests of the settle bench's measurement (benches/settle.py, settle_time): the time after release at which OUT
last enters the 10 % band of the expected rail and stays, on synthetic waveforms with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import settle  # noqa: E402
import wcdeck  # noqa: E402

VDD = 1.8
T = np.linspace(0, 10e-6, 10001)       # 1 ns steps
T_REL, T_END = 1e-6, 9.5e-6


def ramp(t0, t1, v0, v1):
    return np.clip(v0 + (v1 - v0) * (T - t0) / (t1 - t0), min(v0, v1), max(v0, v1))


def test_collapse_known_time():
    out = ramp(3e-6, 4e-6, VDD, 0.0)       # falls from VDDA to 0 between 3 and 4 us: enters 0.18 V at 3.9 us
    assert settle.settle_time(T, out, T_REL, T_END, False, VDD) == pytest.approx(2.9e-6, abs=2e-9)


def test_dip_and_recovery_counts_the_last_entry():
    out = np.full_like(T, VDD)
    out[(T > 2e-6) & (T < 2.5e-6)] = 0.2    # a dip out of the high band, back at 2.5 us
    assert settle.settle_time(T, out, T_REL, T_END, True, VDD) == pytest.approx(1.5e-6, abs=2e-9)


def test_never_left_the_band_is_zero():
    out = np.full_like(T, VDD)
    assert settle.settle_time(T, out, T_REL, T_END, True, VDD) == 0.0


@pytest.mark.parametrize("high", [True, False])
def test_wrong_rail_reports_the_whole_wait(high):
    out = np.full_like(T, 0.0 if high else VDD)     # ends on the other rail
    assert settle.settle_time(T, out, T_REL, T_END, high, VDD) == pytest.approx(T_END - T_REL)


def test_ends_between_the_bands_reports_the_whole_wait():
    out = ramp(2e-6, 20e-6, VDD, 0.0)               # still falling at the end
    assert settle.settle_time(T, out, T_REL, T_END, False, VDD) == pytest.approx(T_END - T_REL)


def test_window_outside_the_run_fails():
    with pytest.raises(wcdeck.BenchError, match="outside the simulated"):
        settle.settle_time(T, np.zeros_like(T), T_REL, 12e-6, False, VDD)
