"""Switching-point extractor for the sw bench.

The sw bench runs, in one ngspice run at one corner and one mismatch sample, a bisection on the
kit's NMOS process knob (sw_vth0_sky130_fd_pr__nfet_01v8_mc) for each range (ST: RANGE = 1, TF:
RANGE = 0). Each point forces VOUT high, releases it and reads OUT at T_W and at T_W + T_S after
release, as the sequencer does. Per range the deck writes one ngspice raw file with three vectors,
one entry per point in the order taken:

    knob_mv   the knob value applied at that point, in mV (the kit's parameter is in volts)
    s1        OUT at T_W after release, in volts
    s2        OUT at T_W + T_S after release, in volts

This module reads those files (read_points), classifies each point (classify), finds the step
between the collapsing and the staying-high side (find_step) and prints the sw bench's figures
(python -m weighcorner.swpoint FILE_ST FILE_TF --exp-st B --exp-tf B --vdd V --resolution-mv R).

Classification: a point is high when both samples are above vdd/2, low when both are below, and
unsettled otherwise. A smaller knob is a faster die, which collapses (low); a larger knob is a
slower die, which stays high. right_bit is the bit the corner must read at knob 0 (exp_st or
exp_tf): the points that read right are the high ones when right_bit = 1 and the low ones when
right_bit = 0. An unsettled point is a wrong reading (the sequencer would flag the measurement
invalid), so the step is the boundary between the points that read right and all the others: it is
placed on the conservative side when the decision near the step comes late (design review R5).
The step is the midpoint of the bracketing pair, and dist_mv is the signed distance from knob 0 to
the step, positive on the side that reads right: dist_mv = step_mv if right_bit = 0, else -step_mv.

Failures raise ExtractError: a missing, empty, truncated or garbled file, a missing vector, a value
that is not a finite number or out of range, readings that are not monotonic in the knob (a right
reading on the wrong side of a wrong one), a missing class, or a bracket wider than resolution_mv.

Raw-file convention (ngspice 45)
--------------------------------
The bench's .control block keeps three pre-allocated vectors in the const plot, indexed by point
(sw_k, sw_s1, sw_s2, counter sw_n), and after each search copies the first sw_n entries into a new
plot with ``setplot new`` / ``let`` and writes them with ``write``. ngspice writes binary by
default; ``set filetype=ascii`` before ``write`` gives the ascii format, and this module reads both
through spicelib.RawRead. Points to keep in a bench that copies it:

- ``let`` treats ``>`` and ``<`` as output redirection: compare with gt, lt, eq and combine with
  and, or inside ``let``.
- ``$&vec`` prints 6 significant digits: the knob string that alterparam applies is the same
  string that is stored, so the stored knob is the applied one.
- ``compose`` (not used here) parses "a -b" as a subtraction: parenthesise negative values.
- The search points below are a plain bisection whose predicate is the extractor's: a point
  "reads right" when both samples are on the right side, so an unsettled point moves the
  search the same way as a wrong reading and the final bracket stays within the resolution.

The block between the markers is run verbatim by tests/cases/make_cases.py on a deck of sources
(a behavioural OUT that collapses below a known step) and read back by the tests, in binary and in
ascii. Lines after a ``* BENCH:`` comment are the ones a real bench replaces (range selection,
corner bits, the force/release/decision transient, the search span and count, file names).

.. code-block:: none

    * --- begin sw raw-file convention ---
    .control
    setplot const
    let sw_nmax = 64
    * BENCH: vdd/2, and the bits the corner must read at knob 0 (exp_st, exp_tf)
    let sw_thr = 0.9
    let sw_exp_st = 0
    let sw_exp_tf = 1
    foreach sw_rng 1 0
      setplot const
      if $sw_rng eq 1
        * BENCH: select range ST (RANGE = 1) and its output file
        alterparam wc_range = 1
        let sw_right = sw_exp_st
        set sw_file = sw_st.raw
      else
        * BENCH: select range TF (RANGE = 0) and its output file
        alterparam wc_range = 0
        let sw_right = sw_exp_tf
        set sw_file = sw_tf.raw
      end
      let sw_k = vector(sw_nmax) * 0
      let sw_s1 = vector(sw_nmax) * 0
      let sw_s2 = vector(sw_nmax) * 0
      let sw_n = 0
      * BENCH: search span in mV and number of points (2 ends + 12 halvings: 80/4096 mV)
      let sw_lo = -40
      let sw_hi = 40
      let sw_i = 0
      while sw_i lt 14
        let sw_x = (sw_lo + sw_hi) / 2
        if sw_i eq 0
          let sw_x = sw_lo
        end
        if sw_i eq 1
          let sw_x = sw_hi
        end
        let sw_xv = sw_x / 1000
        set sw_kstr = "$&sw_xv"
        alterparam sw_vth0_sky130_fd_pr__nfet_01v8_mc = $sw_kstr
        reset
        * BENCH: force, release, wait; OUT at T_W into sw_a and at T_W + T_S into sw_b
        tran 0.1u 5.5u
        meas tran sw_a find v(out) at=5u
        meas tran sw_b find v(out) at=5.5u
        let sw_k[sw_n] = $sw_kstr * 1000
        let sw_s1[sw_n] = sw_a
        let sw_s2[sw_n] = sw_b
        let sw_n = sw_n + 1
        if sw_right eq 1
          let sw_ok = (sw_a gt sw_thr) and (sw_b gt sw_thr)
        else
          let sw_ok = (sw_a lt sw_thr) and (sw_b lt sw_thr)
        end
        if sw_i gt 1
          if sw_ok eq sw_right
            let sw_hi = sw_x
          else
            let sw_lo = sw_x
          end
        end
        let sw_i = sw_i + 1
      end
      setplot new
      let knob_mv = const.sw_k[0,const.sw_n-1]
      let s1 = const.sw_s1[0,const.sw_n-1]
      let s2 = const.sw_s2[0,const.sw_n-1]
      write $sw_file knob_mv s1 s2
    end
    .endc
    * --- end sw raw-file convention ---

The bisection update reads: when right_bit = 1 the right side is above the step, so a right reading
moves the upper end down and any other reading moves the lower end up; when right_bit = 0 the right
side is below the step, so a right reading moves the lower end up. Both are "sw_ok eq sw_right ->
upper end", as written.
"""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

__all__ = [
    "ExtractError",
    "Points",
    "Step",
    "HIGH",
    "LOW",
    "UNSETTLED",
    "VECTORS",
    "read_points",
    "classify",
    "find_step",
    "extract",
    "figures",
    "main",
]

# Point classes returned by classify().
HIGH = 1
LOW = 0
UNSETTLED = -1

# Vector names the bench writes, in this order.
VECTORS = ("knob_mv", "s1", "s2")

# Plausibility bounds on the data: the knob moves thresholds by tens of mV (kit corners are
# +-15 and +-27 mV), and OUT is a logic output between the rails.
KNOB_LIMIT_MV = 1000.0
SAMPLE_LIMIT_FRAC = 0.5  # samples must lie within [-0.5 vdd, 1.5 vdd]

# Relative slack on the resolution check, for knob values stored with 6 significant digits.
_RES_SLACK = 1e-6


class ExtractError(Exception):
    """The switching point cannot be extracted: bad file, bad data or an unusable search."""


@dataclass(frozen=True)
class Points:
    """The points of one search, in the order taken."""

    knob_mv: np.ndarray
    s1: np.ndarray
    s2: np.ndarray
    source: str = "<points>"

    def __len__(self) -> int:
        return int(self.knob_mv.size)


@dataclass(frozen=True)
class Step:
    """Result of find_step."""

    step_mv: float          # midpoint of the bracketing pair
    dist_mv: float          # signed distance, positive on the side that reads right
    bracket: tuple          # (lower knob, upper knob) of the bracketing pair, mV
    right_bit: int
    n_points: int
    n_high: int
    n_low: int
    n_unsettled: int
    n_right: int
    n_wrong: int

    @property
    def width_mv(self) -> float:
        return self.bracket[1] - self.bracket[0]


def read_points(path) -> Points:
    """Read knob_mv, s1 and s2 from an ngspice raw file (binary or ascii) with spicelib."""
    p = Path(path)
    if not p.is_file():
        raise ExtractError(f"{p}: raw file not found")
    if p.stat().st_size == 0:
        raise ExtractError(f"{p}: raw file is empty")
    try:
        from spicelib import RawRead
    except ImportError as err:  # a check that cannot run fails
        raise ExtractError(f"spicelib is not importable: {err}") from err
    try:
        raw = RawRead(str(p), traces_to_read="*", dialect="ngspice", verbose=False)
    except Exception as err:  # spicelib raises SpiceReadException, ValueError, ...
        raise ExtractError(f"{p}: cannot read raw file ({type(err).__name__}: {err})") from err
    nplots = raw.get_nr_plots()
    if nplots == 0:
        raise ExtractError(f"{p}: raw file holds no data (no plot)")
    if nplots > 1:
        raise ExtractError(f"{p}: raw file holds {nplots} plots, expected one")
    names = {n.lower(): n for n in raw.get_trace_names()}
    missing = [v for v in VECTORS if v not in names]
    if missing:
        raise ExtractError(
            f"{p}: missing vector(s) {', '.join(missing)}; found {', '.join(raw.get_trace_names())}"
        )
    try:
        npoints = int(raw.get_raw_property("No. Points"))
    except Exception as err:
        raise ExtractError(f"{p}: no usable 'No. Points' in header ({err})") from err
    arrays = []
    for v in VECTORS:
        try:
            wave = np.asarray(raw.get_wave(names[v]))
        except Exception as err:
            raise ExtractError(f"{p}: cannot read vector {v} ({type(err).__name__}: {err})") from err
        if np.iscomplexobj(wave):
            raise ExtractError(f"{p}: vector {v} is complex, expected real")
        try:
            wave = wave.astype(float)
        except (TypeError, ValueError) as err:
            raise ExtractError(f"{p}: vector {v} is not numeric ({err})") from err
        if wave.size != npoints:
            raise ExtractError(f"{p}: vector {v} has {wave.size} values, header says {npoints}")
        arrays.append(wave)
    pts = Points(arrays[0], arrays[1], arrays[2], source=str(p))
    _check_points(pts)
    return pts


def _as_points(points) -> Points:
    if isinstance(points, Points):
        return points
    try:
        knob, s1, s2 = points
    except (TypeError, ValueError) as err:
        raise ExtractError("points must be a Points or a (knob_mv, s1, s2) triple") from err
    try:
        arrays = [np.asarray(a, dtype=float).reshape(-1) for a in (knob, s1, s2)]
    except (TypeError, ValueError) as err:
        raise ExtractError(f"points are not numeric ({err})") from err
    return Points(*arrays)


def _check_points(pts: Points) -> None:
    n = pts.knob_mv.size
    if n == 0:
        raise ExtractError(f"{pts.source}: no points")
    if pts.s1.size != n or pts.s2.size != n:
        raise ExtractError(
            f"{pts.source}: vector lengths differ (knob_mv {n}, s1 {pts.s1.size}, s2 {pts.s2.size})"
        )
    for name, arr in zip(VECTORS, (pts.knob_mv, pts.s1, pts.s2)):
        bad = np.flatnonzero(~np.isfinite(arr))
        if bad.size:
            raise ExtractError(
                f"{pts.source}: vector {name} has non-finite value(s) at point(s) {bad.tolist()}"
            )
    bad = np.flatnonzero(np.abs(pts.knob_mv) > KNOB_LIMIT_MV)
    if bad.size:
        raise ExtractError(
            f"{pts.source}: knob_mv beyond +-{KNOB_LIMIT_MV:g} mV at point(s) {bad.tolist()}"
        )


def classify(s1, s2, vdd: float) -> np.ndarray:
    """HIGH if both samples are above vdd/2, LOW if both are below, else UNSETTLED."""
    s1 = np.asarray(s1, dtype=float)
    s2 = np.asarray(s2, dtype=float)
    half = 0.5 * float(vdd)
    cls = np.full(s1.shape, UNSETTLED, dtype=int)
    cls[(s1 > half) & (s2 > half)] = HIGH
    cls[(s1 < half) & (s2 < half)] = LOW
    return cls


def _fmt_pts(knob: np.ndarray, idx) -> str:
    return ", ".join(f"{knob[i]:.6g}" for i in idx)


def find_step(points, right_bit: int, vdd: float, resolution_mv: float) -> Step:
    """Find the step between the points that read right_bit and those that do not.

    points: a Points or a (knob_mv, s1, s2) triple, in any order.
    right_bit: the bit the corner must read at knob 0 (1: high is right, 0: low is right).
    """
    if right_bit not in (0, 1) or isinstance(right_bit, float):
        raise ExtractError(f"right_bit must be 0 or 1, got {right_bit!r}")
    right_bit = int(right_bit)
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise ExtractError(f"vdd must be a positive number, got {vdd!r}")
    if not (isinstance(resolution_mv, (int, float)) and math.isfinite(resolution_mv)
            and resolution_mv > 0):
        raise ExtractError(f"resolution_mv must be a positive number, got {resolution_mv!r}")

    pts = _as_points(points)
    _check_points(pts)
    lo_lim, hi_lim = -SAMPLE_LIMIT_FRAC * vdd, (1 + SAMPLE_LIMIT_FRAC) * vdd
    for name, arr in (("s1", pts.s1), ("s2", pts.s2)):
        bad = np.flatnonzero((arr < lo_lim) | (arr > hi_lim))
        if bad.size:
            raise ExtractError(
                f"{pts.source}: {name} outside [{lo_lim:g}, {hi_lim:g}] V at point(s) {bad.tolist()}"
            )

    knob = pts.knob_mv
    cls = classify(pts.s1, pts.s2, vdd)
    right = cls == (HIGH if right_bit == 1 else LOW)
    wrong = ~right
    n_right = int(right.sum())
    n_wrong = int(wrong.sum())
    src = pts.source
    if n_right == 0:
        raise ExtractError(f"{src}: no point reads the right bit {right_bit}; the step is not bracketed")
    if n_wrong == 0:
        raise ExtractError(f"{src}: every point reads the right bit {right_bit}; the step is not bracketed")

    if right_bit == 1:
        # right side above the step: every wrong reading must lie below every right one
        lower = float(knob[wrong].max())
        upper = float(knob[right].min())
        if not lower < upper:
            offenders = np.flatnonzero(right & (knob <= lower))
            raise ExtractError(
                f"{src}: readings not monotonic: right (high) reading(s) at knob {_fmt_pts(knob, offenders)} mV "
                f"at or below a wrong reading at {lower:.6g} mV"
            )
    else:
        # right side below the step: every right reading must lie below every wrong one
        lower = float(knob[right].max())
        upper = float(knob[wrong].min())
        if not lower < upper:
            offenders = np.flatnonzero(right & (knob >= upper))
            raise ExtractError(
                f"{src}: readings not monotonic: right (low) reading(s) at knob {_fmt_pts(knob, offenders)} mV "
                f"at or above a wrong reading at {upper:.6g} mV"
            )

    width = upper - lower
    if width > resolution_mv * (1 + _RES_SLACK):
        raise ExtractError(
            f"{src}: bracket [{lower:.6g}, {upper:.6g}] mV is {width:.6g} mV wide, wider than the "
            f"resolution {resolution_mv:g} mV (search cut short)"
        )
    step = 0.5 * (lower + upper)
    dist = step if right_bit == 0 else -step
    return Step(
        step_mv=step,
        dist_mv=dist,
        bracket=(lower, upper),
        right_bit=right_bit,
        n_points=len(pts),
        n_high=int((cls == HIGH).sum()),
        n_low=int((cls == LOW).sum()),
        n_unsettled=int((cls == UNSETTLED).sum()),
        n_right=n_right,
        n_wrong=n_wrong,
    )


def extract(path, right_bit: int, vdd: float, resolution_mv: float) -> Step:
    """read_points then find_step."""
    return find_step(read_points(path), right_bit, vdd, resolution_mv)


def _fmt(x: float) -> str:
    s = f"{x:.3f}"
    return "0.000" if s == "-0.000" else s


def figures(st: Step, tf: Step) -> list:
    """The sw bench's figure lines of both ranges' steps."""
    return [f"sw_st_mv = {_fmt(st.step_mv)}", f"sw_tf_mv = {_fmt(tf.step_mv)}",
            f"dist_st_mv = {_fmt(st.dist_mv)}", f"dist_tf_mv = {_fmt(tf.dist_mv)}"]


def _bit(text: str) -> int:
    if text not in ("0", "1"):
        raise argparse.ArgumentTypeError(f"expected 0 or 1, got {text!r}")
    return int(text)


def _positive(text: str) -> float:
    try:
        v = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not (math.isfinite(v) and v > 0):
        raise argparse.ArgumentTypeError(f"must be a positive number, got {text!r}")
    return v


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(
        prog="python -m weighcorner.swpoint",
        description="Switching points of the sw bench from its two raw files (ST and TF).",
    )
    ap.add_argument("file_st", help="raw file of range ST (RANGE = 1)")
    ap.add_argument("file_tf", help="raw file of range TF (RANGE = 0)")
    ap.add_argument("--exp-st", type=_bit, required=True, help="bit ST the corner must read at knob 0")
    ap.add_argument("--exp-tf", type=_bit, required=True, help="bit TF the corner must read at knob 0")
    ap.add_argument("--vdd", type=_positive, required=True, help="supply, V (threshold vdd/2)")
    ap.add_argument("--resolution-mv", type=_positive, required=True,
                    help="widest bracket accepted, mV")
    args = ap.parse_args(argv)
    try:
        st = extract(args.file_st, args.exp_st, args.vdd, args.resolution_mv)
        tf = extract(args.file_tf, args.exp_tf, args.vdd, args.resolution_mv)
    except ExtractError as err:
        print(f"swpoint: error: {err}", file=sys.stderr)
        return 1
    print("\n".join(figures(st, tf)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
