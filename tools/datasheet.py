"""The datasheet of weighcorner: doc/datasheet.md and its plots in doc/plots/ (make datasheet).

Reads, and names in the datasheet: the locked rows (signoff/weighcorner.limits.toml) and the pending list;
doc/runs/signoff_run.txt, the figures of a whole `signoff run signoff/weighcorner.toml` (tools/harvest.py);
the runs that make datasheet leaves in build/datasheet/ (vth, settle and model at the corners); the
sequencer's counts (rtl/wc_seq.sv); the layout picture (make layout-png). A missing run, figure or file
stops it with an error: no cell is left to a default.
"""
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import wcdeck  # noqa: E402

DS = ROOT / "build" / "datasheet"
PLOTS = ROOT / "doc" / "plots"
RECORD = ROOT / "doc" / "runs" / "signoff_run.txt"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
MHZ = 50.0


class DatasheetError(RuntimeError):
    pass


# ---- inputs ---------------------------------------------------------------------------------------------

def commit():
    """HEAD, and whether the tree differs from it (the datasheet's own outputs aside)."""
    git = lambda *a: subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    sha = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc/datasheet.md", ":!doc/plots")
    return f"{sha} with uncommitted changes" if dirty else sha


def limits():
    with (ROOT / "signoff" / "weighcorner.limits.toml").open("rb") as f:
        return tomllib.load(f)


def pending():
    keys = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            keys[key] = reason.strip()
    return keys


def record():
    """(header lines, verdict, {row: [(where, value, unit, netlist)]}, {(where, figure): (n, mean, sigma)})."""
    try:
        text = RECORD.read_text()
    except OSError as e:
        raise DatasheetError(f"{RECORD}: {e} (make doc/runs/signoff_run.txt after a whole signoff run)")
    head = [l[2:] for l in text.splitlines() if l.startswith("# generated") or l.startswith("# run on")]
    m = re.search(r"^verdict = (SIGNOFF \w+)", text, re.M)
    if not m or not head:
        raise DatasheetError(f"{RECORD}: no verdict or no header")
    rows, sw = {}, {}
    for line in text.splitlines():
        f = [x.strip() for x in line.split("|")]
        if f[0] == "row" and len(f) == 6:
            rows.setdefault(f[1], []).append((f[2], float(f[3]), f[4], f[5]))
        elif f[0] == "sw" and len(f) == 6:
            sw[(f[1], f[2])] = (int(f[3]), float(f[4]), float(f[5]))
    if not rows or not sw:
        raise DatasheetError(f"{RECORD}: no rows or no sw samples")
    return head, m.group(1), rows, sw


def figures(bench, where_glob="*", folder=None):
    """{where: {name: value}} from the runs of make datasheet (build/datasheet/FOLDER/spec/BENCH/WHERE)."""
    base = DS / (folder or bench)
    out = {}
    for d in sorted((base / "spec" / bench).glob(where_glob)):
        logs = [p for p in (d / "command.log", d / "run.log") if p.exists()]
        if not logs:
            raise DatasheetError(f"{d}: no log")
        vals = {}
        for m in re.finditer(r"^(\w+) = (\S+)\s*$", logs[0].read_text(), re.M):
            try:
                vals[m.group(1)] = float(m.group(2))
            except ValueError:
                continue
        out[d.name] = vals
    if not out:
        raise DatasheetError(f"{base}: no runs (make datasheet runs them)")
    return out


def where_key(where):
    """('tt', 25.0, 1.8) from a run folder's name such as tt_temp_25.0_vdd_1.8 (vdd may be absent)."""
    m = re.match(r"^(\w\w)_temp_(-?[\d.]+)(?:_vdd_([\d.]+))?", where)
    if not m:
        raise DatasheetError(f"run folder {where}: no corner and temperature")
    return m.group(1), float(m.group(2)), float(m.group(3)) if m.group(3) else None


# ---- plots ----------------------------------------------------------------------------------------------

def plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as p
    p.rcParams.update({"font.size": 8, "figure.dpi": 100})
    return p


def plot_force_release(lim):
    """OUT and VOUT through a whole measurement at tt, ss and ff, 25 C (settle's transient, the corner's die)."""
    from spicelib import RawRead
    vdd = {c["name"]: c["vdd"] for c in lim["corner"]}
    p = plt()
    fig, axes = p.subplots(2, 1, figsize=(6.4, 3.6), sharex=True)
    seq = wcdeck.Sequence()
    n = 0
    for d in sorted((DS / "settle" / "spec" / "settle").glob("*")):
        c, t, v = where_key(d.name)
        v = v or vdd[c]
        raw = d / "settle.raw"
        if not raw.exists():
            raise DatasheetError(f"{raw}: missing")
        r = RawRead(str(raw), dialect="ngspice", verbose=False)
        names = {x.lower(): x for x in r.get_trace_names()}
        tt = np.abs(np.asarray(r.get_wave(names["time"]), dtype=float)) * 1e6
        axes[0].plot(tt, r.get_wave(names["v(xdut.vout)"]), lw=0.8, label=f"{c}, {v} V")
        axes[1].plot(tt, r.get_wave(names["v(out)"]), lw=0.8, label=f"{c}, {v} V")
        n += 1
    for tr in seq.tries:
        for a in axes:
            a.axvspan(tr["t_force"] * 1e6, tr["t_release"] * 1e6, color="0.85", lw=0)
            a.axvline(tr["t_s1"] * 1e6, color="0.5", lw=0.5, ls=":")
            a.axvline(tr["t_s2"] * 1e6, color="0.5", lw=0.5, ls=":")
    axes[0].set_ylabel("VOUT (V)")
    axes[1].set_ylabel("OUT (V)")
    axes[1].set_xlabel("time (us); grey: FORCE (range TF, then ST); dotted: the two samples")
    axes[0].legend(loc="upper right", fontsize=7)
    fig.tight_layout()
    PLOTS.mkdir(parents=True, exist_ok=True)
    fig.savefig(PLOTS / "force_release.png")
    return n


# ---- text -----------------------------------------------------------------------------------------------

def fmt(x, unit=""):
    if x is None or (isinstance(x, float) and math.isnan(x)):
        return "-"
    a = abs(x)
    s = f"{x:.3g}" if a < 10 else f"{x:.1f}" if a < 1000 else f"{x:.0f}"
    return f"{s} {unit}".strip()


def source(spec):
    """model, logic, schematic or extracted, from the row's own words."""
    about = spec.get("about", "")
    fig = spec["figure"]
    if fig.startswith("model."):
        return "model"
    if fig.startswith(("seq.", "flow.")):
        return "logic (Icarus)" if fig.startswith("seq.") else "logic (OpenROAD flow)"
    return "transistors, extracted core"


def conditions(spec):
    at = spec.get("at", {})
    parts = []
    corners = spec.get("corners")
    parts.append(", ".join(corners) if corners else "every corner")
    if "vdd" in at:
        v = at["vdd"] if isinstance(at["vdd"], list) else [at["vdd"]]
        parts.append(" and ".join(f"{x} V" for x in v))
    if "temp" in at:
        t = at["temp"] if isinstance(at["temp"], list) else [at["temp"]]
        parts.append(", ".join(f"{x} C" for x in t))
    if spec.get("samples"):
        parts.append(f"{spec['samples']} mismatch samples, {spec.get('statistic', 'each')}")
    return "; ".join(parts)


def limit(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']} to {spec['max']} {unit}".strip()
    if "min" in spec:
        return f">= {spec['min']} {unit}".strip()
    return f"<= {spec['max']} {unit}".strip()


def worst(spec, entries):
    """The row's worst (where, value) among the record's entries."""
    if not entries:
        return None
    key = (lambda e: e[1]) if "min" in spec else (lambda e: -e[1])
    return min(entries, key=key)


def met(spec, value):
    ok = True
    if "min" in spec:
        ok &= value >= spec["min"]
    if "max" in spec:
        ok &= value <= spec["max"]
    return ok


def electrical_table(lim, pend, rows):
    out = ["| row | figure | limit | conditions | result | where (worst) | status | source |",
           "|---|---|---|---|---|---|---|---|"]
    for spec in lim["spec"]:
        name = spec["name"]
        w = worst(spec, rows.get(name, []))
        key = f"weighcorner:spec:{name}"
        if w is None:
            result, where, status = "-", "-", "not run"
        else:
            result, where = fmt(w[1], spec.get("unit", "")), w[0]
            status = "met" if met(spec, w[1]) else "not met"
        if key in pend:
            status += " (pending)"
        if spec.get("stretch"):
            status += ", stretch"
        out.append(f"| {name} | {spec['about']} | {limit(spec)} | {conditions(spec)} | {result} | {where} | "
                   f"{status} | {source(spec)} |")
    return "\n".join(out)


def margin_table(sw):
    """Mean distance over sigma of each range, from the whole run's sw samples (transistors, extracted)."""
    out = ["| corner, supply | range ST mean (mV) | sigma (mV) | margin (sigma) | range TF mean (mV) | sigma (mV) | margin (sigma) | samples |",
           "|---|---|---|---|---|---|---|---|"]
    wheres = sorted({w for w, _ in sw}, key=lambda w: (CORNERS.index(where_key(w)[0]), where_key(w)[2] or 0))
    for w in wheres:
        c, t, v = where_key(w)
        cells = []
        for r in ("st", "tf"):
            n, mean, sig = sw[(w, f"dist_{r}_mv")]
            cells += [f"{mean:+.2f}", f"{sig:.2f}", f"{mean / sig:.1f}"]
        out.append(f"| {c}, {v} V | " + " | ".join(cells) + f" | {n} |")
    return "\n".join(out)


def vth_table(vth):
    out = ["| corner | loop nfet W 0.42 L 0.5 (mV) | nfet W 4 L 8 (mV) | pfet W 4 L 8 (mV) |",
           "|---|---|---|---|"]
    by = {where_key(w)[0]: v for w, v in vth.items()}
    for c in CORNERS:
        if c not in by:
            raise DatasheetError(f"vth: no run at {c}")
        v = by[c]
        out.append(f"| {c} | {v['vthn_loop_mv']:.1f} | {v['vthn_mv']:.1f} | {v['vthp_mv']:.1f} |")
    return "\n".join(out)


def corner_order(where):
    c, t, v = where_key(where)
    return (CORNERS.index(c), v or 0.0)


def model_table(mod, vdd):
    out = ["| corner, supply | range | model point (mV) | transistors (mV) | model - transistors (mV) | h | "
           "sigma (mV) | noise estimate (mV) | mean shift (mV) | distance (mV) | margin (sigma) | misread (ppm) |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    need = ("sw_model_{r}_mv", "sw_tr_{r}_mv", "h_{r}", "sigma_{r}_mv", "noise_est_{r}_mv", "dist_{r}_mv",
            "miss_{r}_ppm", "shift_{r}_mv")
    for w in sorted(mod, key=corner_order):
        c, t, v = where_key(w)
        if v is not None and v == vdd[c]:
            continue   # the corner's own supply, run twice
        f = mod[w]
        for r in ("st", "tf"):
            keys = [k.format(r=r) for k in need]
            missing = [k for k in keys if k not in f]
            if missing:
                raise DatasheetError(f"model at {w}: no {', '.join(missing)}")
            sm, st, h, sg, ne, d, ppm, sh = (f[k] for k in keys)
            out.append(f"| {c}, {v or vdd[c]} V | {r.upper()} | {sm:+.2f} | {st:+.2f} | {sm - st:+.2f} | {h:.2f} | "
                       f"{sg:.2f} | {ne:.3f} | {sh:+.2f} | {d:+.2f} | {d / sg:.1f} | {ppm:.2g} |")
    return "\n".join(out)


def plot_curves(vdd):
    """V1 and V2 against VOUT (range ST) and F = V2 - V1 (both ranges), the corner's own die (knob 0), open loop."""
    sys.path.insert(0, str(ROOT))
    from weighcorner import model
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    i0 = list(bench.KNOBS_MV).index(0.0)
    p = plt()
    fig, axes = p.subplots(1, 2, figsize=(6.4, 2.8))
    n = 0
    for d in sorted((DS / "model" / "spec" / "model").glob("*"), key=lambda d: CORNERS.index(where_key(d.name)[0])):
        c, t, v = where_key(d.name)
        if v is not None:
            continue
        try:
            st = model.read_curve(d / f"curve_st_{i0}.raw", 0.0)
            tf = model.read_curve(d / f"curve_tf_{i0}.raw", 0.0)
        except model.ModelError as e:
            raise DatasheetError(str(e))
        line, = axes[0].plot(st.vout, st.v2, lw=0.8, label=f"{c}, {vdd[c]} V")
        axes[0].plot(st.vout, st.v1, lw=0.8, ls="--", color=line.get_color())
        axes[1].plot(st.vout, 1e3 * (st.v2 - st.v1), lw=0.8, color=line.get_color(), label=f"{c} ST")
        axes[1].plot(tf.vout, 1e3 * (tf.v2 - tf.v1), lw=0.8, ls=":", color=line.get_color())
        n += 1
    if n != len(CORNERS):
        raise DatasheetError(f"model: curves at {n} of {len(CORNERS)} corners")
    axes[0].set_xlabel("VOUT (V)")
    axes[0].set_ylabel("V2 (solid), V1 (dashed) (V); range ST")
    axes[0].legend(fontsize=7)
    axes[1].axhline(0, color="0.5", lw=0.5)
    axes[1].set_xlabel("VOUT (V)")
    axes[1].set_ylabel("F = V2 - V1 (mV); ST solid, TF dotted")
    axes[1].set_ylim(-150, 100)
    fig.tight_layout()
    PLOTS.mkdir(parents=True, exist_ok=True)
    fig.savefig(PLOTS / "loop_curves.png")


def plot_sw_temp(sw):
    """Each range's switching point on the knob, less the corner's own die, against temperature."""
    by = {}
    for w, f in sw.items():
        c, t, v = where_key(w)
        for r in ("st", "tf"):
            k = f"sw_{r}_mv"
            if k not in f:
                raise DatasheetError(f"sw at {w}: no {k}")
            by.setdefault((c, r), []).append((t, f[k]))
    p = plt()
    fig, ax = p.subplots(figsize=(6.4, 2.8))
    colors = {}
    for (c, r), pts in sorted(by.items(), key=lambda x: (CORNERS.index(x[0][0]), x[0][1])):
        pts.sort()
        t, y = zip(*pts)
        kw = {"color": colors[c]} if c in colors else {}
        line, = ax.plot(t, y, marker="o", ms=3, lw=0.8, ls="-" if r == "st" else "--", label=f"{c} {r.upper()}", **kw)
        colors[c] = line.get_color()
    ax.axhline(0, color="0.3", lw=0.6)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("switching point - die (knob mV)")
    ax.legend(fontsize=7, ncol=3)
    fig.tight_layout()
    PLOTS.mkdir(parents=True, exist_ok=True)
    fig.savefig(PLOTS / "sw_temperature.png")
    slopes = [np.polyfit(*zip(*pts), 1)[0] for pts in by.values()]
    return sorted({where_key(w)[1] for w in sw}), min(slopes), max(slopes)


def model_section(lim):
    """The model's figures at the corners and its plots, from make datasheet's model runs."""
    vdd = {c["name"]: c["vdd"] for c in lim["corner"]}
    mod = figures("model")
    corners = {where_key(w)[0] for w in mod}
    if corners != set(CORNERS):
        raise DatasheetError(f"model: runs at {sorted(corners)}, not at every corner")
    plot_curves(vdd)
    return f"""## The model

weighcorner/model.py follows section III of the method's paper in the project's names: from V1 and V2 against
VOUT (the loops open, VOUT a swept source, the extracted core at the same corner), it finds the roots of
F = V2 - V1 = Vos and its hump, each range's switching point on the knob (where the hump reaches the OA's
offset level), the knob sensitivity h (hump mV per knob mV), the sigma from each transistor group's
sensitivity and the kit's mismatch, a thermal-noise term, and the misread probability of the corner's own
die. The model bench (`signoff sim signoff/weighcorner.toml model`) also runs the transistors' switching point
(the sequencer's force, release and decision) on the same core. Runs: `make datasheet` (model bench, every
corner at its own supply and at 1.62 V, 25 C, extracted core).

![V1, V2 and F against VOUT](plots/loop_curves.png)

V1, V2 and F against VOUT at each corner's own die (knob 0) and supply, 25 C (model bench's open-loop curves,
extracted core). A range reads high when the hump of F reaches the OA's level (a fraction of a mV): at tt the
hump of range TF is above it and that of range ST below it.

{model_table(mod, vdd)}

The model's switching point is the static one: a die whose hump lies a few mV below the OA's level has no
high state but collapses more slowly than the sequencer's wait, so the transistors' point lies 0.5 to 2.1 mV
lower (doc/failures.md, "The model"). The distance is the corner's die from the model's point with the mean
shift of the narrow instances in parallel (their thresholds' mean moves with mismatch), on the side that reads
right; the margin is that distance over sigma (row model_margin asks 3). The noise figure is an estimate from .noise: the OA-input density at
1/T_W averaged over the wait; ngspice's transient has no device noise. The misread probability is the
normal tail of the distance over sigma; it says nothing of a die beyond the kit's corners.
"""


def run_on(head):
    """'run on DATE at commit SHA' from the record's header."""
    for line in head:
        m = re.match(r"run on (\S+) at commit (\w+)", line)
        if m:
            return f"run on {m.group(1)} at commit {m.group(2)}"
    raise DatasheetError(f"{RECORD}: no 'run on DATE at commit SHA' line")


def main():
    lim, pend = limits(), pending()
    head, verdict, rows, sw = record()
    vth = figures("vth")
    n_settle = plot_force_release(lim)
    try:
        k = wcdeck.seq_counts(extra=("TRIES", "T_MAX"))
    except wcdeck.BenchError as e:
        raise DatasheetError(str(e))
    us = lambda n: f"{n / MHZ:g} us"
    one = k["T_PU"] + len(k["ranges"]) * (1 + k["T_F"] + k["T_W"] + k["T_S"])
    model_md = model_section(lim)
    temps, drift_lo, drift_hi = plot_sw_temp(figures("sw", folder="swtemp"))
    sha = commit()
    md = f"""# weighcorner datasheet

Generated by tools/datasheet.py (`make datasheet`) at commit {sha}; do not edit by hand. Every figure names its
source: model (the Python model, weighcorner/model.py), transistors on the extracted core (every row simulates
wc_core as extracted from its layout, with wc_forcer and wc_schmitt from their schematics), or logic.

## What it is

weighcorner is an NMOS-threshold corner monitor for SKY130 (sky130A) built of MOS devices alone: no reference
voltage, current or oscillator. The production tester reads it at 25 C as a two-bit code (fast, typical,
slow), which firmware stores and applies to I/O slew and body-bias settings.

Two self-biased loops of nfet_01v8 devices and a two-stage Miller OA form a bistable. The loops turn the
output VOUT into two voltages V1 and V2, and the OA drives VOUT so as to hold V1 = V2. F = V2 - V1 against
VOUT has a zero root, an unstable root and, on a slow die, an upper stable root: the method of
"Metal-Oxide-Semiconductor-Only Process Corner Monitoring Circuit" (Mirzoyan, Khachatryan), section III. The
sequencer forces VOUT above the upper root and releases it: when the die's NMOS threshold lies above the
range's switching point, the hump of F is positive and VOUT stays high; below it, VOUT collapses to zero. The
range pin changes the sense loop's triode ratio, which moves the switching point between the slow-typical
boundary (range ST) and the typical-fast boundary (range TF).

The monitor reads the threshold of its narrow devices: M1 and M4, whose thresholds raise F, are each 48
separate nfet_01v8 instances of W 0.42 L 0.5 um, which the kit's corners and mismatch move about 2.2 times as
far as a wide device. Their threshold at each corner (constant current 100 nA x W/L, `make datasheet`'s vth
run, transistors, 25 C):

{vth_table(vth)}

Switching points and distances are given on the kit's NMOS process knob (sw_vth0 of nfet_01v8, mV), the axis
on which the kit places its corners; the knob moves each nfet by its own geometry factor (2.16 at W 0.42
L 0.5).

## Pins

wc_analog, the analog macro (cells/wc_analog.spice; behavioural view for integration in rtl/):

| pin | direction | level | function |
|---|---|---|---|
| OUT | out | 0 / VDDA logic | high when the die is slower than the selected range's switching point |
| PD | in | 0 / VDDA | power-down, high = off: no supply path |
| HOLD | in | 0 / VDDA | high holds VOUT at 0 |
| FORCE | in | 0 / VDDA | high lifts VOUT to near VDDA and holds the OA's second stage off |
| RANGE | in | 0 / VDDA | 1 = range ST (slow against typical), 0 = range TF (typical against fast) |
| VDDA | supply | 1.62 to 1.98 V | |
| VSSA | supply | 0 V | |

wc_seq, the sequencer (rtl/wc_seq.sv, sky130_fd_sc_hd, same supply):

| pin | direction | width | function |
|---|---|---|---|
| clk | in | 1 | {MHZ:g} MHz; every time is a count parameter |
| rst_n | in | 1 | asynchronous reset, low active, released synchronously to clk |
| start | in | 1 | rising edge starts a measurement while idle (two-flop synchroniser) |
| out | in | 1 | from wc_analog OUT (two-flop synchroniser) |
| pd, hold, forcep, range | out | 1 each | to wc_analog PD, HOLD, FORCE, RANGE |
| code | out | 2 | the code below; held until the next accepted start |
| valid | out | 1 | code is valid |
| invalid | out | 1 | the measurement failed; code is not to be used |
| busy | out | 1 | a measurement is running |

## Code table

| code | bit ST | bit TF | die | kit corners |
|---|---|---|---|---|
| 0 | 0 | 0 | fast | ff, fs |
| 1 | 0 | 1 | typical | tt |
| 2 | 1 | 1 | slow | ss, sf |
| invalid | 1 | 0 | inconsistent reading | - |

A bit is 1 (OUT high) when the die is slower than that range's switching point. The code follows the NMOS
threshold alone: sf (slow NMOS, fast PMOS) reads slow and fs reads fast.

## Tester procedure

1. Supply VDDA 1.62 to 1.98 V; 25 C (the code holds from 20 to 30 C). Clock clk at {MHZ:g} MHz; hold rst_n low
   at power-up (pd = hold = 1: no supply path), then release it synchronously.
2. Raise start (one rising edge; a start held high or a start while busy starts nothing more).
3. The sequencer powers the core up (T_PU = {us(k['T_PU'])}, VOUT held at 0), then for range TF and then range ST: sets
   the range, forces VOUT high for T_F = {us(k['T_F'])} (OUT must read high at its end, or the try fails), releases,
   waits T_W = {us(k['T_W'])} and samples OUT twice T_S = {us(k['T_S'])} apart (they must agree). A failed try is repeated
   once ({k['TRIES']} tries a range).
4. busy falls after about {us(one)} ({one} cycles with one try a range), at most T_MAX = {us(k['T_MAX'])}; the core is then
   powered down again (pd = hold = 1).
5. Read code with valid = 1. invalid = 1 means a failed force, an unsettled or inconsistent reading, or T_MAX
   reached: repeat the measurement once, then bin the part as untested.

## Electrical characteristics

Figures of `signoff run signoff/weighcorner.toml` (the whole sign-off, {run_on(head)}; verdict: {verdict}),
gathered by tools/harvest.py into doc/runs/signoff_run.txt. signoff's own table labels the transistor rows
"schematic", as wc_forcer and wc_schmitt are simulated from their SPICE; wc_core is its extraction. The corners
are those of the locked limits: tt (1.8 V, 25 C), ss (1.62 V, -40 C, resistors and capacitors high), ff
(1.98 V, 125 C, low), sf and fs (1.8 V, 25 C); a row's "at" moves supply and temperature. Only SIGNOFF PASS
is signed off; a pending row stands in signoff/pending with its reason.

{electrical_table(lim, pend, rows)}

## Margin in sigma

Each range's switching point against the corner's own die, over the mismatch samples of the same run (sw
bench, transistors, extracted core, 25 C); the margin is the mean distance over its sigma, on the side that
reads right. The specification asks for 3 at the worse supply.

{margin_table(sw)}

{model_md}

## Force and release

![force and release](plots/force_release.png)

VOUT and OUT through a whole measurement as the sequencer runs it, the corner's own die, 25 C, at tt, ss and
ff (settle bench's transient in `make datasheet`, transistors, extracted core; {n_settle} runs). At tt range
TF holds high and range ST collapses: code 1.

## Switching points against temperature

![switching points against temperature](plots/sw_temperature.png)

Each range's switching point less the corner's own die, on the knob, at {", ".join(f"{t:g}" for t in temps)} C
(sw bench, the sequencer's force, release and decision, corner's own supply, transistors, extracted core;
`make datasheet`; sw's search spans +-80 knob mV, so the plot stops short of 125 C). Above zero the
die reads 0 in that range. The points move {drift_lo:.2f} to {drift_hi:.2f} knob mV/K against the die (a line
fitted to each range and corner): the code is a reading at the tester's 25 C (20 to 30 C in the rows code_tt and
code), not a corner reading at any temperature.

## Layout

![wc_core layout](wc_core_layout.png)

wc_core (both loops and the OA), drawn by layout/wc_core.tcl from the kit's device generators (make
layout-png): M1 and M4 in AB BA blocks between dummies, the OA's input pair interdigitated over its mirror, the
MIM capacitors apart. DRC (Magic, KLayout) and LVS clean in signoff/wc_core.toml.

## Notes

- Noise: ngspice has no periodic noise analysis and its devices are silent in transient; the model's noise
  term is an estimate from .noise, and is named as such.
- The kit's corners are pure threshold shifts for nfet_01v8 in its continuous models; the kit sections
  labelled sf and fs hold the opposite device pairs to their names, and the corners sf and fs here take the
  section that holds their pair.
- The monitor is trimmed by nothing: each range's switching point is placed by device sizes alone.
"""
    (ROOT / "doc" / "datasheet.md").write_text(md)
    print(f"datasheet: doc/datasheet.md, {n_settle} force-and-release runs, plots in {PLOTS.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as e:
        raise SystemExit(f"datasheet: {e}")
