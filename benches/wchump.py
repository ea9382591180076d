"""The hump of F = V2 - V1 for the command benches (stab, settle): wc_core with VOUT a swept source (the loops
open, the OA's output held by the source), F over VOUT from V_LO to VDDA - HEADROOM, and its maximum, the hump.

The hump grows with the kit's knob (a slower die): below the switching point it is negative (VOUT collapses
from anywhere), at the switching point it touches zero (the tangency of architecture, "The switching point"),
beyond it the high state sits on F's falling side, at the upper root. Its height against the knob is the
loop's own sensitivity h (about 0.5 in the first cut, about 2 with narrow loop devices): a case defined by
its hump is the same loop condition whatever h is. The OA's inputs load V1 and V2 only with gates, so the
DC sweep is exact for F.

search_block() writes ngspice control lines that find the knob where the hump equals a target (a bracket
widened from a start, then false position with a bisection every third step, to HUMP_TOL); eval_block() evaluates one knob value. Each
writes the final sweep to hump_<tag>.raw and echoes "HUMP <tag> <knob mV> <hump mV> <evaluations>".
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

import wcdeck
import wcnet

KNOB = "sw_vth0_sky130_fd_pr__nfet_01v8_mc"
V_LO = 0.3           # V: the sweep's lower end, above the zero state's basin
HEADROOM = 0.2       # V: the sweep's upper end below VDDA
V_STEP = 0.02        # V: the hump is the parabola's vertex through the largest sample and its neighbours
                     # (within 0.01 mV of a 5 mV sweep's maximum at tt, first cut)
WINDOW = 0.1        # V: a search's last sweeps cover the hump's last VOUT +-0.1 V (11 points, not 66)
FULL_BELOW_MV = 4.0  # mV: sweeps are whole until the bracket is this narrow (F has two local maxima at ff,
                     # 125 C on the extracted core, and a window can hold the lower one)
HUMP_TOL_MV = 0.02   # |hump - target| at which a search stops
KNOB_LIMIT_MV = 512.0
MAX_EVALS = 40


def deck_head(c, netlist_path, title):
    """Title, models, the netlist, wc_core with ideal DC pins (the sweep is DC) and VOUT a source. PD is high:
    the OA's inputs load V1 and V2 with gates alone either way, and with its bias cut the OA, whose output the
    source holds, does not rail and swing across each zero of F, which cost every sweep point a gmin stepping
    (the hump and its knob agree within 0.001 mV, at half the CPU). The transients use KLU; these DC sweeps
    stay on the default solver, as KLU took 2.4 times the CPU on them (stab at tt, schematic)."""
    text = Path(netlist_path).read_text()
    call = wcnet.core_call(text, {"vout": "vout", "v1": "v1", "v2": "v2", "range": "range", "pd": "pd",
                                  "hold": "hold", "force": "force", "vdda": "vdda", "vssa": "vssa"})
    vdd = c["vdd"]
    return f"""* {title} at {vdd} V, {c['temp']} C
.include {c['header']}
.include {netlist_path}
.param wc_range=0
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VPD pd 0 {vdd}
VHOLD hold 0 0
VFORCE force 0 0
VRANGE range 0 {{wc_range*{vdd}}}
VOUTD vout 0 DC {V_LO}
{call}
"""


def control_head():
    return """.control
save v(vout) v(v1) v(v2)
setplot const
let hs_x = 0
let hs_h = 0
let hs_f = 0
let hs_a = 0
let hs_b = 0
let hs_fa = 0
let hs_fb = 0
let hs_t = 0
let hs_n = 0
let hs_xv = 0
let hs_i = 0
let hs_j = 0
let hs_m = 0
let hs_p = 0
let hs_q = 0
let hs_k0 = 0
let hs_k1 = 0
let hs_full = 1
let hs_vh = 0
let hs_pass = 0
let hs_redo = 0
let hs_wide = 0
let hs_wlo = 0
let hs_whi = 0
"""


def _evaluate(c, tag):
    """Control lines: hump at knob hs_x (mV) into hs_h (mV), hs_f = hs_h - hs_t; the sweep to hump_<tag>.raw.
    With hs_full = 1 the sweep covers V_LO to VDDA - HEADROOM; with hs_full = 0 (a search's bracket narrower
    than FULL_BELOW_MV) only
    the grid points within WINDOW of the last hump's VOUT (hs_vh), and again the whole sweep when the largest F
    lies at a window's end that is not the sweep's."""
    hi = c["vdd"] - HEADROOM
    return f"""  let hs_xv = hs_x / 1000
  set hs_kstr = "$&hs_xv"
  alterparam {KNOB} = $hs_kstr
  reset
  let hs_pass = 0
  let hs_redo = 1
  while hs_redo
    if (hs_full eq 1) or (hs_pass gt 0)
      dc VOUTD {V_LO} {hi:.4f} {V_STEP}
      let hs_wide = 1
    else
      let hs_wlo = {V_LO} + {V_STEP} * floor((hs_vh - {WINDOW} - {V_LO}) / {V_STEP} + 0.5)
      let hs_whi = hs_wlo + {2 * WINDOW}
      if hs_wlo lt {V_LO}
        let hs_wlo = {V_LO}
      end
      if hs_whi gt {hi:.4f}
        let hs_whi = {hi:.4f}
      end
      dc VOUTD $&hs_wlo $&hs_whi {V_STEP}
      let hs_wide = 0
    end
    let hs_fv = (v(v2) - v(v1)) * 1000
    let hs_m = length(hs_fv)
    let hs_i = 0
    let hs_j = 1
    while hs_j lt hs_m
      if hs_fv[hs_j] gt hs_fv[hs_i]
        let hs_i = hs_j
      end
      let hs_j = hs_j + 1
    end
    let hs_redo = (hs_wide eq 0) and (((hs_i eq 0) and (hs_wlo gt {V_LO + V_STEP / 2})) or ((hs_i eq hs_m - 1) and (hs_whi lt {hi - V_STEP / 2:.4f})))
    let hs_pass = hs_pass + 1
  end
  let hs_vh = v(vout)[hs_i]
  let hs_h = hs_fv[hs_i]
  if (hs_i gt 0) and (hs_i lt hs_m - 1)
    let hs_p = hs_fv[hs_i - 1]
    let hs_q = hs_fv[hs_i + 1]
    let hs_h = hs_h - (hs_p - hs_q) * (hs_p - hs_q) / (8 * (hs_p - 2 * hs_h + hs_q))
  end
  let hs_f = hs_h - hs_t
  let hs_n = hs_n + 1
  write hump_{tag}.raw v(vout) v(v1) v(v2)
"""


def eval_block(c, tag, rng, knob):
    """The hump at one knob value: a number in mV or an expression of const vectors (such as
    "(hs_k0 + hs_k1) / 2")."""
    knob = f"{knob:.6f}" if isinstance(knob, (int, float)) else knob
    return f"""* hump {tag}: range {rng}, knob {knob} mV
alterparam wc_range = {rng}
let hs_t = 0
let hs_n = 0
let hs_full = 1
let hs_x = {knob}
{_evaluate(c, tag)}echo "HUMP {tag} $&hs_x $&hs_h $&hs_n"
"""


def search_block(c, tag, rng, target_mv, start, step_mv=16.0, keep=None):
    """Find the knob (mV) where the hump equals target_mv: points start and start + step_mv (start a number
    in mV or a const vector's name), the bracket widened by doubling steps, then false position with a
    bisection every third step. The search variables live in the const plot; keep names one of hs_k0,
    hs_k1 that keeps the result."""
    ev = _evaluate(c, tag)
    lim = KNOB_LIMIT_MV
    start = f"{start:.6f}" if isinstance(start, (int, float)) else start
    return f"""* hump {tag}: range {rng}, knob where the hump is {target_mv:g} mV
alterparam wc_range = {rng}
let hs_t = {target_mv:.6f}
let hs_n = 0
let hs_full = 1
let hs_d = {step_mv:.6f}
let hs_x = {start}
{ev}let hs_a = hs_x
let hs_fa = hs_f
let hs_x = hs_a + {step_mv:.6f}
{ev}let hs_b = hs_x
let hs_fb = hs_f
* widen the bracket: hs_a below the target, hs_b above it
while (hs_fa gt 0) and (hs_a gt -{lim})
  let hs_d = hs_d * 2
  let hs_x = hs_a - hs_d
{ev}  let hs_b = hs_a
  let hs_fb = hs_fa
  let hs_a = hs_x
  let hs_fa = hs_f
end
while (hs_fb lt 0) and (hs_b lt {lim})
  let hs_d = hs_d * 2
  let hs_x = hs_b + hs_d
{ev}  let hs_a = hs_b
  let hs_fa = hs_fb
  let hs_b = hs_x
  let hs_fb = hs_f
end
* inside the bracket (hs_a below the target, hs_b above it): false position, every third step a bisection, so
* the bracket shrinks even where false position would keep one end (it stalled at ff, 125 C on the extracted core)
let hs_done = (abs(hs_fb) lt {HUMP_TOL_MV}) or (hs_fa gt 0) or (hs_fb lt 0)
let hs_x = hs_b
let hs_f = hs_fb
while (hs_done eq 0) and (hs_n lt {MAX_EVALS})
  if (hs_n - 3 * floor(hs_n / 3)) eq 2
    let hs_x = (hs_a + hs_b) / 2
  else
    let hs_x = hs_a - hs_fa * (hs_b - hs_a) / (hs_fb - hs_fa)
  end
  let hs_full = abs(hs_b - hs_a) gt {FULL_BELOW_MV}
{ev}  if hs_f lt 0
    let hs_a = hs_x
    let hs_fa = hs_f
  else
    let hs_b = hs_x
    let hs_fb = hs_f
  end
  let hs_done = abs(hs_f) lt {HUMP_TOL_MV}
end
if abs(hs_f) lt {HUMP_TOL_MV}
  echo "HUMP {tag} $&hs_x $&hs_h $&hs_n"
else
  echo "HUMPFAIL {tag} $&hs_x $&hs_h $&hs_n"
end
""" + (f"let {keep} = hs_x\n" if keep else "")


def results(log):
    """{tag: (knob mV, hump mV, evaluations)}; a search that did not converge raises."""
    bad = re.findall(r"^HUMPFAIL\s+(\S+)\s+(\S+)\s+(\S+)", log, re.M)
    if bad:
        tag, k, h = bad[0][:3]
        raise wcdeck.BenchError(f"hump search {tag} did not converge (last knob {float(k):.3f} mV, hump "
                                f"{float(h):.3f} mV): no knob within +-{KNOB_LIMIT_MV:g} mV gives it")
    out = {}
    for m in re.finditer(r"^HUMP\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", log, re.M):
        out[m.group(1)] = (float(m.group(2)), float(m.group(3)), int(float(m.group(4))))
    return out


def curve(raw_path):
    """(VOUT, F) of a sweep written by a block (V)."""
    from spicelib import RawRead
    try:
        raw = RawRead(str(raw_path), dialect="ngspice", verbose=False)
        names = {n.lower(): n for n in raw.get_trace_names()}
        vout = np.asarray(raw.get_wave(names["v(vout)"]), dtype=float)
        f = np.asarray(raw.get_wave(names["v(v2)"]), dtype=float) - np.asarray(raw.get_wave(names["v(v1)"]), dtype=float)
    except Exception as e:
        raise wcdeck.BenchError(f"{Path(raw_path).name}: cannot read the sweep ({type(e).__name__}: {e})")
    if len(vout) < 10 or not np.all(np.isfinite(f)):
        raise wcdeck.BenchError(f"{Path(raw_path).name}: sweep has {len(vout)} points or non-finite values")
    return vout, f


def upper_root(vout, f):
    """The stable upper root of F (F falls through zero above the hump), V. Raises when the hump is not
    inside the sweep or F does not come back below zero."""
    i = int(np.argmax(f))
    if i == 0 or i == len(f) - 1:
        raise wcdeck.BenchError(f"the hump of F lies at the sweep's end (VOUT {vout[i]:.3f} V)")
    if f[i] <= 0:
        raise wcdeck.BenchError(f"F's hump is {f[i] * 1e3:.3f} mV: no high state")
    after = np.flatnonzero(f[i:] <= 0)
    if after.size == 0:
        raise wcdeck.BenchError(f"F stays above zero up to VOUT {vout[-1]:.3f} V: the upper root lies beyond the sweep")
    j = i + int(after[0])
    return float(vout[j - 1] + (vout[j] - vout[j - 1]) * f[j - 1] / (f[j - 1] - f[j]))
