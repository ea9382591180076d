"""model bench (command): the switching-point model (weighcorner.model) at this corner, against the transistors'
switching points from sw's own search.

Three ngspice runs, all on wc_core as signoff hands it over (extracted, or the schematic with --schematic):
1. Transistors: sw.search(), the sequencer's force, release and decision on the kit's knob (in sw/).
2. Loop curves: wc_core open, VOUT a swept source from 0 to VDDA - HEADROOM, PD high, both ranges, at each
   knob of KNOBS_MV. The model finds each curve's crossings and hump, and the first switching point k0 of each
   range, where the hump is zero.
3. At k0 of each range, on the flat core with the OA's non-inverting input on its own node, driven from V2
   through a bench source VX (wcnet.break_at_oa_input), VOUT held at the hump:
   - the hump again (VOUT +-WINDOW), for one Newton step of the model to its final switching point;
   - each group of parallel transistors of the loops shifted by +-DELTA_LOOP_MV (delvto on every instance),
     F at the hump: dH/dVth;
   - the OA on (PD low) and balanced: VX where the OA's output current equals the loops' current (the current
     of the source holding VOUT is zero), so its input offset Vos = F + VX there, the level the hump must
     reach; its transconductance g = dI/dVX; each group of the OA's first stage shifted by +-DELTA_OA_MV: dVos = -dI / g;
   - Id/gm of one instance of each group of many instances (the parallel mean shift);
   - .noise at the balance, referred to VX: the loops' and the OA's noise at the OA's input, an estimate
     (KLU is off here: it breaks .noise). Device noise is absent from the transient of step 1.
Groups are found in the netlist (kit transistors with the same nets and size; drain and source either way round,
as extraction writes them); sizes are each instance's w and l. The OA's groups off its first stage (its bias; in
a run with every group shifted, tt, each held under 0.01 % of the variance) and the groups that touch neither the
loops nor the OA (the release ramp) are taken as S = 0.

Prints sw_err_mv (the worse range's |model - transistors|), miss_ppm (the worse range's predicted
misclassification), and per range: the model's and the transistors' switching points, h, the OA's offset,
sigma (mismatch and noise), the noise estimate, the mean shift and the misclassification; margin_sigma (the
smaller distance / sigma); sum_gs (sum of g S over the nfet groups, about -1); cpu_s. The model's details go to
stderr. Exits non-zero when a simulation or a reading fails.
"""
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import sw  # noqa: E402
import wcdeck  # noqa: E402
import wcnet  # noqa: E402
from weighcorner import model, swpoint  # noqa: E402

KNOB = "sw_vth0_sky130_fd_pr__nfet_01v8_mc"
KNOBS_MV = (-40.0, -20.0, 0.0, 20.0, 40.0)   # the hump moves about 2.3 mV a knob mV
V_STEP = 0.02            # V, the curves' step (their humps place the first point; a Newton step at W_STEP ends it)
HEADROOM = 0.2           # V, the curves end below VDDA
WINDOW, W_STEP = 0.05, 0.005   # V, the hump again at k0
DELTA_LOOP_MV = 2.0
DELTA_OA_MV = 0.05       # the OA's output current saturates about 0.3 mV from its balance (tt)
VX_COARSE = (-0.02, 0.02, 5e-4)
VX_FINE = (5e-4, 1e-5)   # +-0.5 mV about the coarse balance, 10 uV a step
NOISE = "dec 10 1k 100meg"
MODELS = {"n": "msky130_fd_pr__nfet_01v8", "p": "msky130_fd_pr__pfet_01v8"}
KIT_FETS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}
RANGES = (("st", 1), ("tf", 0))   # name, RANGE pin


# ---- netlist ------------------------------------------------------------------------------------------------

def params(rest):
    return {k.lower(): v for k, v in (t.split("=", 1) for t in rest.split() if "=" in t)}


def core_groups(elements, oa_prefix, loop_nets, loop_prefixes, inn_net="v1"):
    """Kit transistors of the flat core in groups: [{kind, w, l, n, paths, side}], side "loop" (a drain, gate
    or source on a loop net or inside a loop), "oa" (in the OA, with a drain, gate or source on its first stage:
    the input pairs' drains and tail), "bias" (the OA's other devices) or "" (neither: the release ramp)."""
    groups = {}
    for e in elements:
        kind = KIT_FETS.get(e.model) if e.kind == "x" else None
        if kind is None:
            continue
        p = params(e.rest)
        try:
            w, l = float(p["w"]), float(p["l"])
        except (KeyError, ValueError):
            raise wcdeck.BenchError(f"{e.name}: no numeric w and l ({e.rest})")
        if len(e.nets) != 4:
            raise wcdeck.BenchError(f"{e.name}: {len(e.nets)} nodes, a kit transistor has 4")
        d, g, s, b = e.nets
        key = (kind, frozenset((d, s)), g, b, w, l)
        if key not in groups:
            nets = (d, g, s)
            if any(n.startswith(oa_prefix) for n in e.nets) or "v2_oa" in e.nets:
                side = "oa"
            elif any(n in loop_nets or n.startswith(loop_prefixes) for n in nets):
                side = "loop"
            else:
                side = ""
            groups[key] = {"kind": kind, "w": w, "l": l, "paths": [], "side": side,
                           "label": f"{kind}fet {w:g}/{l:g} {'-'.join(sorted({d, s}))} g {g}"}
        groups[key]["paths"].append(f"xcore.{e.name}")
    out = list(groups.values())
    for gr in out:
        gr["n"] = len(gr["paths"])
    # the OA's first stage: its input pairs' drain and tail nets; the OA's other groups (its bias) are taken as S = 0
    pair = [k for k, gr in groups.items() if gr["side"] == "oa" and gr["kind"] == "p" and k[2] in ("v2_oa", inn_net)]
    if len(pair) != 2:
        raise wcdeck.BenchError(f"the OA's input pairs: {len(pair)} pfet groups with the gate on v2_oa or {inn_net} "
                                "(two expected)")
    stage1 = set().union(*(k[1] for k in pair))
    for (kind, ds, g, b, w, l), gr in groups.items():
        if gr["side"] == "oa" and not (ds | {g}) & stage1:
            gr["side"] = "bias"
    return out


def loop_prefixes(path=None):
    """Prefixes of the loops' inner nets in the flat core (x1/n as x1_n): wc_core's calls other than the OA."""
    path = Path(path) if path else wcdeck.ROOT / "cells" / "wc_core.spice"
    subs = wcnet.subckts(path.read_text())
    if "wc_core" not in subs:
        raise wcdeck.BenchError(f"no wc_core in {path}")
    calls = [l.split() for l in subs["wc_core"].lines if l.lower().startswith("x")]
    names = tuple(f"{c[0].lower()}_" for c in calls if c[-1].lower() in ("wc_loop_sense", "wc_loop_ref"))
    if len(names) != 2:
        raise wcdeck.BenchError(f"wc_core in {path} calls {len(names)} loops (two expected)")
    return names


# ---- decks --------------------------------------------------------------------------------------------------

def head(c, netlist_path, text, title, vx=False):
    nets = {p: p for p in ("vout", "v1", "v2", "range", "pd", "hold", "force", "vdda", "vssa")}
    if vx:
        nets["v2_oa"] = "v2x"
    call = wcnet.core_call(text, nets)
    vdd = c["vdd"]
    return f"""* model: {title} at {vdd} V, {c['temp']} C (generated by benches/model.py)
.include {c['header']}
.include {netlist_path}
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VPD pd 0 {vdd}
VHOLD hold 0 0
VFORCE force 0 0
VRANGE range 0 {vdd}
VOUTD vout 0 DC 0
""" + ("VX v2x v2 DC 0 AC 1\n" if vx else "") + call + "\n"


def knob_lines(k_mv):
    return [f"alterparam {KNOB} = {k_mv / 1000:.9f}", "reset"]


def range_line(c, pin):
    return f"alter vrange dc = {c['vdd'] * pin:.6g}"


def curves_deck(c, text):
    vmax = c["vdd"] - HEADROOM
    lines = [head(c, c["netlist"], text, "loop curves, VOUT swept"), ".control", "save v(vout) v(v1) v(v2)"]
    for i, k in enumerate(KNOBS_MV):
        lines.append(f"* knob {k:g} mV")
        lines += knob_lines(k)
        for name, pin in RANGES:
            lines += [range_line(c, pin), f"dc VOUTD 0 {vmax:.4f} {V_STEP}", f"write curve_{name}_{i}.raw v(vout) v(v1) v(v2)"]
    return "\n".join(lines + [".endc", ".end", ""])


def shift_lines(gr, delta_mv, store):
    """Control lines: every instance of the group to its stored delvto plus delta_mv (store: keep it first)."""
    model_name = MODELS[gr["kind"]]
    out = []
    for j, p in enumerate(gr["paths"]):
        vec = f"@m.{p}.{model_name}[delvto]"
        if store:
            out.append(f"let const.md{j} = {vec}")
        out.append(f"alter {vec} = const.md{j} + {delta_mv / 1000:.9g}")
    return out


def echo_op(tag, expr):
    return ["op", f"let mv_ = {expr}", f'echo "MODEL {tag} $&mv_"']


def gmid_lines(tag, gr):
    p, m = gr["paths"][0], MODELS[gr["kind"]]
    return [f"let mi_ = abs(@m.{p}.{m}[id])", f"let mg_ = abs(@m.{p}.{m}[gm])", f'echo "MODEL gmid {tag} $&mi_ $&mg_"']


def point_deck(c, text, netlist_path, at, groups, n1):
    """At each range's k0 and hump (at: {name: (k0, vh)}): the hump, the groups' shifts, the OA's balance and
    noise. Every reading is echoed as "MODEL <what> <range> ... <value>"."""
    lines = [head(c, netlist_path, text, "the model's points: hump, device shifts, OA balance, noise", vx=True),
             ".control", "save v(vout) v(v1) v(v2) i(voutd)", "setplot const",
             "* the const plot's vectors (a let to const.NAME needs NAME there already)",
             "let vlo = 0", "let vhi = 0", "let vx0 = 0"]
    lines += [f"let md{j} = 0" for j in range(max(gr["n"] for gr in groups))]
    f = "(v(v2) - v(v1))"
    for name, pin in RANGES:
        k0, vh = at[name]
        lines += [f"* range {name.upper()} at knob {k0:.4f} mV, hump at {vh:.4f} V"] + knob_lines(k0)
        lines += [range_line(c, pin), f"alter vpd dc = {c['vdd']}", "alter vx dc = 0",
                  f"dc VOUTD {vh - WINDOW:.5f} {vh + WINDOW:.5f} {W_STEP}", f"write hump_{name}.raw v(vout) v(v1) v(v2)",
                  f"alter voutd dc = {vh:.6f}"]
        lines += echo_op(f"base {name}", f)
        for i, gr in enumerate(groups):
            if gr["side"] != "loop":
                continue
            if gr["n"] > 1:
                lines += gmid_lines(f"{name} {i}", gr)
            lines.append("setplot const")
            lines += shift_lines(gr, DELTA_LOOP_MV, True) + echo_op(f"loop {name} {i} +", f)
            lines += shift_lines(gr, -DELTA_LOOP_MV, False) + echo_op(f"loop {name} {i} -", f)
            lines += shift_lines(gr, 0.0, False)
        # the OA balanced
        lo, hi, st = VX_COARSE
        span, fst = VX_FINE
        lines += ["alter vpd dc = 0", f"dc VX {lo} {hi} {st}", "meas dc mvc_ when i(voutd)=0",
                  f"let const.vlo = mvc_ - {span}", f"let const.vhi = mvc_ + {span}", "setplot const",
                  f"dc VX $&vlo $&vhi {fst}", "meas dc mvx_ when i(voutd)=0", "let const.vx0 = mvx_",
                  "setplot const", "alter vx dc = const.vx0", "op", f"let mf_ = {f}", "let mi_ = i(voutd)",
                  "let mx_ = const.vx0", f'echo "MODEL bal {name} $&mx_ $&mf_ $&mi_"']
        for sign in (1, -1):
            lines += ["setplot const", f"alter vx dc = const.vx0 + {sign * DELTA_OA_MV / 1000:.9g}"]
            lines += echo_op(f"g {name} {'+' if sign > 0 else '-'}", "i(voutd)")
        lines += ["setplot const", "alter vx dc = const.vx0", "op"]
        for i, gr in enumerate(groups):
            if gr["side"] != "oa":
                continue
            if gr["n"] > 1:
                lines += gmid_lines(f"{name} {i}", gr)
            lines.append("setplot const")
            lines += shift_lines(gr, DELTA_OA_MV, True) + echo_op(f"oa {name} {i} +", "i(voutd)")
            lines += shift_lines(gr, -DELTA_OA_MV, False) + echo_op(f"oa {name} {i} -", "i(voutd)")
            lines += shift_lines(gr, 0.0, False)
        lines += [f"noise v(xcore.{n1}) vx {NOISE}", "setplot previous", f"write noise_{name}.raw inoise_spectrum"]
    return "\n".join(lines + [".endc", ".end", ""])


# ---- readings -----------------------------------------------------------------------------------------------

def readings(log):
    """{(what, range, ...): [values]} of the point deck's echoed lines; a value that is not a number raises."""
    out = {}
    for m in re.finditer(r"^MODEL[ \t]+(\S+)[ \t]+(\S+)((?:[ \t]+\S+)*)[ \t]*$", log, re.M):
        words = m.group(3).split()
        what, rng = m.group(1), m.group(2)
        n_keys = {"base": 0, "bal": 0, "g": 1, "loop": 2, "oa": 2, "gmid": 1}.get(what)
        if n_keys is None:
            raise wcdeck.BenchError(f"unknown reading: {m.group(0)}")
        keys, vals = words[:n_keys], words[n_keys:]
        try:
            nums = [float(v) for v in vals]
        except ValueError:
            raise wcdeck.BenchError(f"reading is not a number: {m.group(0)}")
        if not nums or not all(math.isfinite(x) for x in nums):
            raise wcdeck.BenchError(f"reading without a finite value: {m.group(0)}")
        out[(what, rng, *keys)] = nums
    return out


def need(r, key, count=1):
    if key not in r or len(r[key]) != count:
        raise wcdeck.BenchError(f"no reading {' '.join(key)} ({count} value{'s' if count > 1 else ''}) in model_point.log")
    return r[key] if count > 1 else r[key][0]


def noise_spectrum(path):
    from spicelib import RawRead
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        names = {n.lower(): n for n in raw.get_trace_names()}
        f = np.real(np.asarray(raw.get_wave(names["frequency"])))
        d = np.abs(np.asarray(raw.get_wave(names["inoise_spectrum"])))
    except Exception as e:
        raise wcdeck.BenchError(f"{Path(path).name}: cannot read the noise spectrum ({type(e).__name__}: {e})")
    return f, d


# ---- the model ------------------------------------------------------------------------------------------

def first_points(c):
    """Per range: the curves, their humps, k0 and h (hump zero) and the hump's VOUT at k0."""
    out = {}
    for name, _ in RANGES:
        curves = [model.read_curve(c["dir"] / f"curve_{name}_{i}.raw", k) for i, k in enumerate(KNOBS_MV)]
        humps = [model.hump(cv.vout, cv.f) for cv in curves]
        k0, h = model.switching_point([cv.knob_mv for cv in curves], [1e3 * hv for _, hv in humps], 0.0)
        order = np.argsort([cv.knob_mv for cv in curves])
        vh = float(np.interp(k0, np.array([cv.knob_mv for cv in curves])[order], np.array([v for v, _ in humps])[order]))
        out[name] = {"curves": curves, "humps": humps, "k0": k0, "h": h, "vh": vh}
    return out


def main():
    cpu = cpu_sw = 0.0
    try:
        c = wcdeck.corner()
        text = Path(c["netlist"]).read_text()
        t_w = wcdeck.seq_counts()["T_W"] * wcdeck.CLK
        # transistors
        cs = dict(c, dir=c["dir"] / "sw")
        cs["dir"].mkdir(exist_ok=True)
        st, tf, cpu_sw = sw.search(cs)
        tr = {"st": st.step_mv, "tf": tf.step_mv}
        # loop curves
        path = c["dir"] / "model_curves.sp"
        path.write_text(curves_deck(c, text))
        _, t_curves = wcdeck.run_ngspice(path, c["dir"] / "model_curves.log")
        cpu += t_curves
        first = first_points(c)
        # the model's points
        broken, info = wcnet.break_at_oa_input(text)
        netlist = c["dir"] / "model_netlist.spice"
        netlist.write_text(broken)
        oa_name, _ = wcnet.schematic_oa()
        _, elements = wcnet.flat_core(broken)
        nets = wcnet.schematic_oa_nets()
        groups = core_groups(elements, f"{oa_name}_", {"vout", "v1", "v2"}, loop_prefixes(), nets["inn"])
        path = c["dir"] / "model_point.sp"
        path.write_text(point_deck(c, broken, netlist, {n: (first[n]["k0"], first[n]["vh"]) for n, _ in RANGES},
                                   groups, info["n1"]))
        log, t_point = wcdeck.run_ngspice(path, c["dir"] / "model_point.log")
        cpu += t_point
        r = readings(log)
        res, detail = {}, []
        bits = {"st": c["exp_st"], "tf": c["exp_tf"]}
        for name, _ in RANGES:
            fp = first[name]
            hc = model.read_curve(c["dir"] / f"hump_{name}.raw", fp["k0"])
            _, h0 = model.hump(hc.vout, hc.f)
            vx0, f_bal, i_bal = need(r, ("bal", name), 3)
            vos = 1e3 * (f_bal + vx0)
            g = (need(r, ("g", name, "+")) - need(r, ("g", name, "-"))) / (2 * DELTA_OA_MV)   # A per mV
            if not g > 0:
                raise wcdeck.BenchError(f"range {name.upper()}: the OA's output current does not rise with its input "
                                        f"(g {g * 1e3:.4g} mA/V): the OA is not balanced")
            k_sw = model.newton_step(fp["k0"], 1e3 * h0, vos, fp["h"])
            rows = []
            for i, gr in enumerate(groups):
                dh = dvos = 0.0
                if gr["side"] == "loop":
                    dh = 1e3 * (need(r, ("loop", name, str(i), "+")) - need(r, ("loop", name, str(i), "-"))) / (2 * DELTA_LOOP_MV)
                elif gr["side"] == "oa":
                    di = need(r, ("oa", name, str(i), "+")) - need(r, ("oa", name, str(i), "-"))
                    dvos = -di / (2 * DELTA_OA_MV) / g
                nvt = math.inf           # a single instance, or instances that carry no current: no parallel shift
                if gr["n"] > 1 and gr["side"] in ("loop", "oa"):
                    i_d, gm = need(r, ("gmid", name, str(i)), 2)
                    if i_d > 0 and gm > 0:
                        nvt = 1e3 * i_d / gm
                rows.append(dict(gr, dh=dh, dvos=dvos, nvt_mv=nvt))
            freq, dens = noise_spectrum(c["dir"] / f"noise_{name}.raw")
            noise_in = model.noise_mv(freq, dens, t_w)
            used = [x for x in rows if x["side"] in ("loop", "oa")]
            pred = model.predict(k_sw, fp["h"], vos, used, noise_in, bits[name])
            res[name] = pred
            gs = sum(model.g_factor("n", x["w"], x["l"]) * model.sensitivity(x["dh"], x["dvos"], fp["h"])
                     for x in used if x["kind"] == "n")
            dv1, dv2 = model.knob_slopes(fp["curves"], fp["vh"])
            cr = [model.crossings(cv.vout, cv.f, vos / 1e3) for cv in fp["curves"]]
            detail.append((name, fp, h0, vx0, vos, g, k_sw, rows, noise_in, pred, gs, dv1, dv2, cr))
    except (wcdeck.BenchError, wcnet.NetlistError, swpoint.ExtractError, model.ModelError) as e:
        wcdeck.fail(str(e))
    me = resource.getrusage(resource.RUSAGE_SELF)
    cpu += me.ru_utime + me.ru_stime
    print(f"model: CPU (s): sw search {cpu_sw:.1f}, loop curves {t_curves:.1f}, points {t_point:.1f}, "
          f"Python {me.ru_utime + me.ru_stime:.1f}", file=sys.stderr)
    report(detail, tr)
    err = {n: abs(res[n].k_sw - tr[n]) for n, _ in RANGES}
    _, worst_err = model.worse(err)
    _, worst_miss = model.worse({n: res[n].miss_ppm for n, _ in RANGES})
    _, margin = model.worse({n: res[n].margin_sigma for n, _ in RANGES}, larger=False)
    print(f"sw_err_mv = {worst_err:.3f}")
    print(f"miss_ppm = {worst_miss:.4g}")
    for name, _ in RANGES:
        p = res[name]
        print(f"sw_model_{name}_mv = {p.k_sw:.3f}")
        print(f"sw_tr_{name}_mv = {tr[name]:.3f}")
        print(f"h_{name} = {p.h:.3f}")
        print(f"vos_{name}_mv = {p.vos_mv:.4f}")
        print(f"sigma_{name}_mv = {p.sigma:.3f}")
        print(f"noise_est_{name}_mv = {p.noise:.4f}")
        print(f"shift_{name}_mv = {p.shift:.3f}")
        print(f"dist_{name}_mv = {p.distance:.3f}")
        print(f"miss_{name}_ppm = {p.miss_ppm:.4g}")
    print(f"margin_sigma = {margin:.3f}")
    print(f"sum_gs_st = {detail[0][10]:.3f}")
    print(f"sum_gs_tf = {detail[1][10]:.3f}")
    print(f"cpu_model_s = {cpu:.1f}")
    print(f"cpu_sw_s = {cpu_sw:.1f}")
    print(f"cpu_s = {cpu + cpu_sw:.1f}")


def report(detail, tr):
    """The model's details, to stderr."""
    w = sys.stderr
    for name, fp, h0, vx0, vos, g, k_sw, rows, noise_in, pred, gs, dv1, dv2, cr in detail:
        print(f"model: range {name.upper()}", file=w)
        print("model:   knob (mV) | hump (mV) at VOUT (V) | roots of F = Vos: zero, unstable, upper (V)", file=w)
        for cv, (vh, hv), x in zip(fp["curves"], fp["humps"], cr):
            roots = ", ".join("-" if v is None else f"{v:.3f}" for v in (x.zero, x.unstable, x.upper))
            print(f"model:   {cv.knob_mv:+.1f} | {hv * 1e3:+.3f} at {vh:.3f} | {roots}", file=w)
        print(f"model:   first point k0 {fp['k0']:+.3f} mV (hump zero), h {fp['h']:.3f}; dV1/dk {dv1 * 1e3:+.3f}, "
              f"dV2/dk {dv2 * 1e3:+.3f} mV per knob mV at VOUT {fp['vh']:.3f} V (eq. 4, 5)", file=w)
        print(f"model:   hump at k0 {h0 * 1e3:+.4f} mV; OA balanced at VX {vx0 * 1e3:+.4f} mV, Vos {vos:+.4f} mV, "
              f"g {g * 1e3:.4g} A/V; switching point {k_sw:+.3f} mV (transistors {tr[name]:+.3f})", file=w)
        print(f"model:   sigma {pred.sigma:.3f} mV (mismatch {pred.sigma_mm:.3f}, noise estimate {pred.noise:.4f}: "
              f"the OA-input density at 1/T_W averaged over T_W, {noise_in:.4f} mV at the OA's input); "
              f"mean shift {pred.shift:+.3f} mV; distance {pred.distance:+.3f} mV, {pred.margin_sigma:.2f} sigma, "
              f"{pred.miss_ppm:.3g} ppm; sum g S over nfets {gs:+.3f}", file=w)
        print("model:   group | n | sigma an instance (mV) | dH/dVth | dVos/dVth | S | share (%) | nVT (mV)", file=w)
        var = []
        for x in rows:
            if x["side"] not in ("loop", "oa"):
                continue
            s = model.sensitivity(x["dh"], x["dvos"], pred.h)
            sig = model.sigma_delvto_mv(x["kind"], x["w"], x["l"])
            var.append((x, s, sig, s * s * sig * sig / x["n"]))
        total = sum(v for *_, v in var) or 1.0
        for x, s, sig, v in sorted(var, key=lambda t: -t[3]):
            if v / total < 1e-4:
                continue
            print(f"model:   {x['label']} | {x['n']} | {sig:.2f} | {x['dh']:+.4f} | {x['dvos']:+.4f} | {s:+.4f} | "
                  f"{100 * v / total:.1f} | {x['nvt_mv']:.1f}", file=w)


if __name__ == "__main__":
    main()
