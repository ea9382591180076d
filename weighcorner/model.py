"""Switching-point model of weighcorner: the loop equations of section III of "Metal-Oxide-Semiconductor-Only
Process Corner Monitoring Circuit", taken from simulated loop curves instead of their square-law forms.

Names are the project's: VOUT the OA's output and the loops' only supply, V1(VOUT) the sense loop (the paper's
eq. (1) and (2)), V2(VOUT) the reference loop (eq. (3)), F = V2 - V1, and the knob k, in mV, the kit's NMOS
process knob sw_vth0_sky130_fd_pr__nfet_01v8_mc (every nfet_01v8's delvto moves by g k).

    crossings   F(VOUT) = Vos has a zero root (VOUT = 0, every loop device off), an unstable root on F's rising
                side and a stable upper root on its falling side (the paper's three crossing points; the OA
                moves VOUT up while F > Vos, its input offset).
    hump        H(k) = max over VOUT of F: the two nonzero roots exist while H > Vos.
    switching   k_sw: H(k_sw) = Vos, where the unstable and the upper root meet (the tangency).
    knob        h = dH/dk at k_sw = dV2/dk - dV1/dk at the hump's VOUT (the paper's eq. (4) and (5) on the
                knob's axis; dF/dVOUT is zero there).
    devices     S_i = (dVos/dVth_i - dH/dVth_i) / h, knob mV per mV of group i's delvto.
    sigma       sigma^2 = sum_i S_i^2 sigma_i^2 / n_i (n_i instances, each its own draw), with the kit's
                sigma(delvto) of one instance, plus the decision's noise.
    mean        a group of n_i mismatched instances in parallel carries more subthreshold current than its
                nominal, as if its threshold were sigma_i^2 / (2 n VT) (1 - 1/n_i) lower (n VT = Id/gm), so the
                mean switching point is k_sw + sum_i S_i times that shift.
    miss        a die at the corner (k = 0) reads wrong with the normal tail beyond its signed distance d to
                the mean switching point, d / sigma.

Failures raise ModelError: a missing, truncated or garbled sweep, a hump at a sweep's end, a switching point
that the knob values do not bracket, a hump that does not grow with the knob.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

__all__ = ["ModelError", "Curve", "Crossings", "read_curve", "hump", "crossings", "switching_point",
           "newton_step", "knob_slopes", "g_factor", "sigma_delvto_mv", "sensitivity", "sigma_mv",
           "parallel_shift_mv", "noise_mv", "distance_mv", "miss_ppm", "Range", "predict", "worse"]

KINDS = ("n", "p")
AVT_MV_UM = {"n": 3.356, "p": 5.856}     # the kit's mismatch of delvto, mV um (models_global.spice)
MIN_POINTS = 10


class ModelError(Exception):
    """The model cannot be evaluated: bad input, or a result it cannot stand behind."""


# ---- curves ----------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Curve:
    """V1 and V2 against VOUT (V) at one knob value (mV), VOUT rising."""

    knob_mv: float
    vout: np.ndarray
    v1: np.ndarray
    v2: np.ndarray
    source: str = "<curve>"

    @property
    def f(self) -> np.ndarray:
        return self.v2 - self.v1


def make_curve(knob_mv, vout, v1, v2, source="<curve>") -> Curve:
    """A Curve from arrays in either sweep order; fails on short, unequal, non-finite or non-monotonic input."""
    try:
        arrays = [np.asarray(a, dtype=float).reshape(-1) for a in (vout, v1, v2)]
        knob = float(knob_mv)
    except (TypeError, ValueError) as e:
        raise ModelError(f"{source}: not numeric ({e})") from e
    n = arrays[0].size
    if n < MIN_POINTS or any(a.size != n for a in arrays):
        raise ModelError(f"{source}: {n} points (vout), {arrays[1].size} (v1), {arrays[2].size} (v2): "
                         f"at least {MIN_POINTS} each, of equal length")
    if not math.isfinite(knob) or not all(np.all(np.isfinite(a)) for a in arrays):
        raise ModelError(f"{source}: non-finite values")
    d = np.diff(arrays[0])
    if np.all(d < 0):
        arrays = [a[::-1] for a in arrays]
    elif not np.all(d > 0):
        raise ModelError(f"{source}: VOUT is not monotonic")
    return Curve(knob, *arrays, source=source)


def read_curve(path, knob_mv) -> Curve:
    """The sweep an ngspice raw file holds (vectors v(vout), v(v1), v(v2); binary or ascii), at knob_mv."""
    p = Path(path)
    if not p.is_file() or p.stat().st_size == 0:
        raise ModelError(f"{p}: sweep file missing or empty")
    try:
        from spicelib import RawRead
        raw = RawRead(str(p), traces_to_read="*", dialect="ngspice", verbose=False)
        names = {n.lower(): n for n in raw.get_trace_names()}
        npoints = int(raw.get_raw_property("No. Points"))
        waves = [np.real(np.asarray(raw.get_wave(names[v]))) for v in ("v(vout)", "v(v1)", "v(v2)")]
    except KeyError as e:
        raise ModelError(f"{p}: no vector {e}") from e
    except Exception as e:  # spicelib's own errors on a cut or garbled file
        raise ModelError(f"{p}: cannot read the sweep ({type(e).__name__}: {e})") from e
    if any(w.size != npoints for w in waves):
        raise ModelError(f"{p}: vectors of {[w.size for w in waves]} values, header says {npoints}")
    return make_curve(knob_mv, *waves, source=str(p))


# ---- crossings and hump -----------------------------------------------------------------------------------

def hump(vout, f):
    """(VOUT, F) of F's hump, its largest local maximum inside the sweep (VOUT = 0, where F is zero, is an end,
    not a hump): the vertex of the parabola through that sample and its neighbours. Fails when F has no local
    maximum inside the sweep, or rises to the sweep's upper end above it."""
    vout, f = np.asarray(vout, float), np.asarray(f, float)
    inner = [j for j in range(1, len(f) - 1) if f[j] >= f[j - 1] and f[j] >= f[j + 1]]
    if not inner:
        raise ModelError(f"F has no hump inside the sweep (VOUT {vout[0]:.3f} to {vout[-1]:.3f} V)")
    i = max(inner, key=lambda j: f[j])
    if f[-1] > f[i]:
        raise ModelError(f"F rises to the sweep's upper end (VOUT {vout[-1]:.4f} V) above its hump: no hump inside it")
    x, y = vout[i - 1:i + 2], f[i - 1:i + 2]
    a, b, c = np.polyfit(x - x[1], y, 2)
    if a >= 0:
        return float(vout[i]), float(f[i])
    xv = float(np.clip(-b / (2 * a), x[0] - x[1], x[2] - x[1]))
    return float(x[1] + xv), float(c + b * xv + a * xv * xv)


@dataclass(frozen=True)
class Crossings:
    """Roots of F = level (V): zero (VOUT = 0, stable) or None, unstable and upper or None (hump below level)."""

    zero: float | None
    unstable: float | None
    upper: float | None


def _cross(vout, g, j):
    """VOUT where g crosses zero between samples j and j + 1 (linear)."""
    return float(vout[j] + (vout[j + 1] - vout[j]) * g[j] / (g[j] - g[j + 1]))


def crossings(vout, f, level=0.0, zero_span=0.02) -> Crossings:
    """The roots of F(VOUT) = level on a rising VOUT sweep. The zero root is the state at VOUT = 0 (every loop
    device off): reported when the sweep starts within zero_span (V) of 0 and F < level from there to the
    unstable root, which makes it stable. The unstable root is where F rises through level below the hump, the
    upper root where it falls through it above the hump."""
    vout, g = np.asarray(vout, float), np.asarray(f, float) - level
    if np.any(np.diff(vout) <= 0):
        raise ModelError("crossings need a rising VOUT sweep")
    vh, gh = hump(vout, g)
    ih = int(np.argmax(np.where(np.abs(vout - vh) == np.abs(vout - vh).min(), g, -np.inf)))
    unstable = upper = None
    end = ih
    if gh > 0 and g[ih] <= 0:
        unstable = upper = vh            # a hump above the level between two samples: the roots meet there
    elif gh > 0:
        rise = [j for j in range(ih) if g[j] <= 0 < g[j + 1]]
        fall = [j for j in range(ih, len(g) - 1) if g[j] > 0 >= g[j + 1]]
        if not rise or not fall:
            raise ModelError(f"the hump ({gh * 1e3:.3f} mV above the level at {vh:.3f} V) has no "
                             f"{'rising' if not rise else 'falling'} side through the level inside the sweep")
        unstable, upper = _cross(vout, g, rise[-1]), _cross(vout, g, fall[0])
        end = rise[-1] + 1
    below = g[:end]
    zero = 0.0 if vout[0] <= zero_span and below.size > 1 and np.all(below[1:] < 0) else None
    return Crossings(zero, unstable, upper)


def knob_slopes(curves, vout_at):
    """(dV1/dk, dV2/dk) at VOUT = vout_at (V per knob mV), a least-squares line over the curves' knobs: the
    paper's eq. (4) and (5) on the knob's axis."""
    if len(curves) < 2 or len({c.knob_mv for c in curves}) < 2:
        raise ModelError("knob slopes need curves at two knob values or more")
    k = np.array([c.knob_mv for c in curves])
    out = []
    for name in ("v1", "v2"):
        vals = []
        for c in curves:
            if not c.vout[0] <= vout_at <= c.vout[-1]:
                raise ModelError(f"{c.source}: VOUT {vout_at:.3f} V lies outside the sweep")
            vals.append(np.interp(vout_at, c.vout, getattr(c, name)))
        out.append(float(np.polyfit(k, vals, 1)[0]))
    return tuple(out)


# ---- switching point --------------------------------------------------------------------------------------

def switching_point(knobs_mv, humps_mv, level_mv=0.0):
    """(k_sw mV, h hump mV per knob mV) where the hump reaches level_mv: a monotone cubic through the humps
    (knob values in any order) and its root in the bracket. Fails when the knobs do not bracket the level or
    the hump falls with the knob where it crosses it."""
    from scipy.interpolate import PchipInterpolator
    from scipy.optimize import brentq
    k, hv = np.asarray(knobs_mv, float), np.asarray(humps_mv, float)
    if k.size < 2 or k.size != hv.size or not (np.all(np.isfinite(k)) and np.all(np.isfinite(hv))):
        raise ModelError(f"switching point: {k.size} knob values and {hv.size} humps (two or more, finite)")
    order = np.argsort(k)
    k, hv = k[order], hv[order] - level_mv
    if np.any(np.diff(k) <= 0):
        raise ModelError("switching point: a knob value repeats")
    j = [i for i in range(k.size - 1) if hv[i] <= 0 <= hv[i + 1] and hv[i] < hv[i + 1]]
    if not j:
        if np.all(hv > 0) or np.all(hv < 0):
            raise ModelError(f"switching point: the humps ({', '.join(f'{x + level_mv:.2f}' for x in hv)} mV) "
                             f"at knob {k[0]:g} to {k[-1]:g} mV do not bracket {level_mv:.3f} mV")
        raise ModelError("switching point: the hump does not grow with the knob where it crosses the level")
    i = j[0]
    p = PchipInterpolator(k, hv)
    ks = brentq(p, k[i], k[i + 1], xtol=1e-9) if hv[i] != 0 else float(k[i])
    return float(ks), float(p.derivative()(ks))


def newton_step(k_mv, hump_mv, level_mv, h):
    """The knob where the hump reaches the level, one step from a hump measured at k_mv with slope h."""
    if not h > 0:
        raise ModelError(f"the hump's knob slope is {h:.4g}: it must grow with the knob")
    return k_mv + (level_mv - hump_mv) / h


# ---- kit mismatch -----------------------------------------------------------------------------------------

def _size(kind, w, l):
    if kind not in KINDS:
        raise ModelError(f"device kind {kind!r}: n or p")
    if not (w > 0 and l > 0):
        raise ModelError(f"device size W {w} L {l}: both positive")


def g_factor(kind, w, l):
    """The kit's geometry factor of a knob or corner shift of one instance (its total w and l, um)."""
    _size(kind, w, l)
    if kind == "n":
        return (0.064 / l + 0.992) * (0.245 / w + 0.965) * (0.056 / (w * l) + 0.999)
    return (0.184 / l + 0.977) * (0.196 / w + 0.972) * (0.028 / (w * l) + 0.9995)


def sigma_delvto_mv(kind, w, l):
    """The kit's mismatch sigma of one instance's delvto, mV: 3.356 mV um / sqrt(l w) g for nfet_01v8,
    5.856 mV um / sqrt(l w) for pfet_01v8."""
    _size(kind, w, l)
    s = AVT_MV_UM[kind] / math.sqrt(w * l)
    return s * g_factor(kind, w, l) if kind == "n" else s


def sensitivity(dh_dvth, dvos_dvth, h):
    """S_i, knob mV per mV of a group's delvto: the switching point keeps H - Vos at zero."""
    if not h > 0:
        raise ModelError(f"the hump's knob slope is {h:.4g}: it must grow with the knob")
    return (dvos_dvth - dh_dvth) / h


def sigma_mv(groups):
    """Root sum of S^2 sigma^2 / n over groups of (S, sigma of one instance mV, instances)."""
    total = 0.0
    for s, sig, n in groups:
        if not (n >= 1 and sig >= 0 and math.isfinite(s)):
            raise ModelError(f"group S {s}, sigma {sig}, {n} instances: not a group")
        total += s * s * sig * sig / n
    return math.sqrt(total)


def parallel_shift_mv(kind, sigma_mv_, n, nvt_mv):
    """The delvto that a group of n mismatched instances in parallel acts as, mV: its subthreshold currents add,
    and the mean of exp(-x / nVT) over draws x of sigma is exp(sigma^2 / (2 nVT^2)), a threshold
    sigma^2 / (2 nVT) lower, (1 - 1/n) of it for n instances (design review W1). A lower threshold is a
    negative delvto for an nfet and a positive one for a pfet."""
    if kind not in KINDS or not (n >= 1 and nvt_mv > 0 and sigma_mv_ >= 0):
        raise ModelError(f"parallel shift of {n} {kind}fet instances, sigma {sigma_mv_}, nVT {nvt_mv}: not valid")
    shift = sigma_mv_ ** 2 / (2 * nvt_mv) * (1 - 1 / n)
    return -shift if kind == "n" else shift


def noise_mv(freq_hz, density_v, t_w_s):
    """Estimate of the decision's noise at the OA's input, mV rms: the input-referred density at 1/T_W
    (thermal there: flicker is below it) averaged over the wait, sqrt(S / (2 T_W))."""
    f, d = np.asarray(freq_hz, float), np.asarray(density_v, float)
    if f.size < 2 or f.size != d.size or np.any(np.diff(f) <= 0) or np.any(d < 0) or not np.all(np.isfinite(d)):
        raise ModelError("noise: a rising frequency list and as many finite densities")
    if not t_w_s > 0:
        raise ModelError(f"noise: wait {t_w_s} s")
    f0 = 1 / t_w_s
    if not f[0] <= f0 <= f[-1]:
        raise ModelError(f"noise: 1/T_W = {f0:.4g} Hz lies outside the spectrum ({f[0]:.4g} to {f[-1]:.4g} Hz)")
    s = 10 ** np.interp(math.log10(f0), np.log10(f), 2 * np.log10(np.maximum(d, 1e-30)))
    return 1e3 * math.sqrt(s / (2 * t_w_s))


# ---- misclassification ------------------------------------------------------------------------------------

def distance_mv(k_sw_mv, right_bit):
    """Signed distance from the die (knob 0) to the switching point, positive on the side that reads right:
    right_bit 1 (the die reads high, slower than the point) is -k_sw, right_bit 0 is +k_sw."""
    if right_bit not in (0, 1):
        raise ModelError(f"right bit {right_bit!r}: 0 or 1")
    return -k_sw_mv if right_bit == 1 else k_sw_mv


def miss_ppm(d_mv, sigma_mv_):
    """The normal tail beyond d / sigma, ppm."""
    if not sigma_mv_ > 0:
        raise ModelError(f"sigma {sigma_mv_}: must be positive")
    return 1e6 * 0.5 * math.erfc(d_mv / (sigma_mv_ * math.sqrt(2)))


@dataclass(frozen=True)
class Range:
    """One range's prediction (knob mV unless named)."""

    k_sw: float              # tangency of the nominal die
    h: float                 # hump mV per knob mV
    vos_mv: float            # the OA's input offset, the level the hump must reach
    sigma_mm: float          # mismatch sigma of the switching point
    noise: float             # noise estimate, referred to the knob
    shift: float             # mean less nominal (parallel instances)
    right_bit: int

    @property
    def k_mean(self):
        return self.k_sw + self.shift

    @property
    def sigma(self):
        return math.hypot(self.sigma_mm, self.noise)

    @property
    def distance(self):
        return distance_mv(self.k_mean, self.right_bit)

    @property
    def margin_sigma(self):
        return self.distance / self.sigma

    @property
    def miss_ppm(self):
        return miss_ppm(self.distance, self.sigma)


def predict(k_sw, h, vos_mv, groups, noise_in_mv, right_bit):
    """A Range from the switching point, h, the OA's offset, the groups (dicts with kind, w, l, n, dh, dvos
    (per mV of delvto) and nvt_mv) and the noise at the OA's input (mV)."""
    s_groups, shift = [], 0.0
    for gr in groups:
        s = sensitivity(gr["dh"], gr["dvos"], h)
        sig = sigma_delvto_mv(gr["kind"], gr["w"], gr["l"])
        s_groups.append((s, sig, gr["n"]))
        if gr["n"] > 1:
            shift += s * parallel_shift_mv(gr["kind"], sig, gr["n"], gr["nvt_mv"])
    return Range(k_sw=k_sw, h=h, vos_mv=vos_mv, sigma_mm=sigma_mv(s_groups), noise=noise_in_mv / h,
                 shift=shift, right_bit=right_bit)


def worse(values, larger=True):
    """(key, value) of the worse of {key: value}: the larger by default, else the smaller."""
    if not values:
        raise ModelError("no ranges to compare")
    items = list(values.items())
    pick = max if larger else min
    return pick(items, key=lambda kv: kv[1])
